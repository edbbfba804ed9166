* sehold_tgff_x1: positive-edge transmission-gate master-slave flip-flop with
* its local clock inverters. Hand-written from the circuit (docs/flops.md):
* 24 transistors.
*   clock inverters  CLK -> CB -> CP   (CB = !CLK, CP = CLK buffered)
*   input inverter   D -> DB
*   master (CLK=0 transparent): TG DB -> M (N gate CB, P gate CP);
*     I1: M -> MB; keeper K1: clocked inverter MB -> M, on at CLK=1
*     (N stack VSS-MB-XN-CP-M, P stack VDD-MB-XP-CB-M)
*   slave (CLK=1 transparent): TG MB -> S (N gate CP, P gate CB);
*     I2: S -> SB; keeper K2: clocked inverter SB -> S, on at CLK=0
*     (N stack VSS-SB-YN-CB-S, P stack VDD-SB-YP-CP-S)
*   output inverter  SB -> Q  (Q = S = D captured)
.SUBCKT sehold_tgff_x1 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
* Keepers, one line "*.KEEPER stage=S NODE DEVICES" each: the devices holding storage node NODE of stage S
*   (their terminals on NODE are the keeper's output; bench/ff/plant_keeper.tcl)
*.KEEPER stage=1 M MN_K1B MP_K1B
*.KEEPER stage=1 S MN_K2B MP_K2B
MN_C1  CB  CLK VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_C1  CB  CLK VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN_C2  CP  CB  VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_C2  CP  CB  VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN_I0  DB  D   VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_I0  DB  D   VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN_T1  M   CB  DB  VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_T1  M   CP  DB  VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN_I1  MB  M   VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_I1  MB  M   VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN_K1A XN  MB  VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN_K1B M   CP  XN  VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_K1A XP  MB  VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MP_K1B M   CB  XP  VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN_T2  S   CP  MB  VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_T2  S   CB  MB  VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN_I2  SB  S   VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_I2  SB  S   VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN_K2A YN  SB  VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN_K2B S   CB  YN  VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_K2A YP  SB  VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MP_K2B S   CP  YP  VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN_IO  Q   SB  VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP_IO  Q   SB  VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
