# Deliberately bad cell declarations for tests/bad_input.sh. Each must stop
# the build with an error that names the bad parameter.
sehold::cell bad_wide_nmos   kind comb builder {inv 4 1 0.95 1.12}
sehold::cell bad_narrow      kind comb builder {inv 4 1 0.10 1.12}
sehold::cell bad_nf          kind comb builder {inv 4 0 0.74 1.12}
sehold::cell bad_sites       kind comb builder {inv 2.5 1 0.74 1.12}
sehold::cell bad_fit         kind comb builder {inv 3 4 0.74 1.12}
sehold::cell bad_tie         kind tie  builder {tie 4 middle 0.5 0.66}
sehold::cell bad_offgrid     kind comb builder {inv 4 1 0.741 1.12}
sehold::cell bad_sync_style  kind sync builder {sync 42 dice 2}
sehold::cell bad_sync_stages kind sync builder {sync 42 acff 1}
sehold::cell bad_sync_narrow kind sync builder {sync 30 tgff 2}
