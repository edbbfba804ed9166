* sehold_acff_x1: positive-edge single-phase adaptive-coupling flip-flop (ACFF).
* Hand-written from the circuit (docs/flops.md): 22 transistors, CLK drives the
* four pass gates directly (no local clock buffer).
*   input inverters  D -> DB -> DBB
*   master (CLK=0 transparent): PMOS pass P1 DB->M, P2 DBB->MB;
*     I1: M -> N1, I2: MB -> N2; AC elements (NMOS || PMOS, common gate)
*     AC1 between N1 and MB (gate DB), AC2 between N2 and M (gate DBB)
*   slave (CLK=1 transparent): NMOS pass S1 N1->S, S2 N2->SB;
*     I3: S -> SB, I4: SB -> S; output inverter Q = !SB
.SUBCKT sehold_acff_x1 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
* Keepers, one line "*.KEEPER stage=S NODE DEVICES" each: the devices holding storage node NODE of stage S
*   (their terminals on NODE are the keeper's output; bench/ff/plant_keeper.tcl)
*.KEEPER stage=1 M MN_AC2 MP_AC2
*.KEEPER stage=1 S MN_I4 MP_I4
MN_I0  DB  D   VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_I0  DB  D   VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN_I0B DBB DB  VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_I0B DBB DB  VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MP_P1  M   CLK DB  VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP_P2  MB  CLK DBB VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MN_I1  N1  M   VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_I1  N1  M   VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MN_I2  N2  MB  VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_I2  N2  MB  VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MN_AC1 N1  DB  MB  VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_AC1 N1  DB  MB  VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MN_AC2 N2  DBB M   VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_AC2 N2  DBB M   VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MN_S1  S   CLK N1  VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN_S2  SB  CLK N2  VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN_I3  SB  S   VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP_I3  SB  S   VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN_I4  S   SB  VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP_I4  S   SB  VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN_IO  Q   SB  VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP_IO  Q   SB  VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
