# Deliberately bad cell specs for tests/bad_input.sh. Each must stop the
# build with an error that names the bad parameter.
dict set sehold::CELLS bad_wide_nmos  {inv 4 1 0.95 1.12}
dict set sehold::CELLS bad_narrow     {inv 4 1 0.10 1.12}
dict set sehold::CELLS bad_nf         {inv 4 0 0.74 1.12}
dict set sehold::CELLS bad_sites      {inv 2.5 1 0.74 1.12}
dict set sehold::CELLS bad_fit        {inv 3 4 0.74 1.12}
dict set sehold::CELLS bad_tie        {tie 4 middle 0.5 0.66}
dict set sehold::CELLS bad_offgrid    {inv 4 1 0.741 1.12}
dict set sehold::CELLS bad_sync_style  {sync 42 dice 2}
dict set sehold::CELLS bad_sync_stages {sync 42 acff 1}
dict set sehold::CELLS bad_sync_narrow {sync 30 tgff 2}
