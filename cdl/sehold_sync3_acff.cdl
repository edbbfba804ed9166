* sehold_sync3_acff: 3-stage synchroniser of adaptive-coupling flip-flops
* (cdl/sehold_acff_x1.cdl per stage, devices suffixed _<stage>, nets NET<stage>).
* Hand-written from the circuit (docs/flops.md): stages before the last have
* no output inverter; stage s+1's input inverter reads stage s's slave node
* S<s> (= Q of a flop). CLK drives every stage's four pass gates directly.
* Stage 1's master loop is widened for a faster regenerative loop
* (docs/flops.md, first-stage widths): master inverters I1/I2 NMOS 0.74, and
* the PMOS chains that hold I1/I2, AC1/AC2 and the passes P1/P2 0.80.
.SUBCKT sehold_sync3_acff D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
* Keepers, one line "*.KEEPER stage=S NODE DEVICES" each: the devices holding storage node NODE of stage S
*   (their terminals on NODE are the keeper's output; bench/ff/plant_keeper.tcl)
*.KEEPER stage=1 M1 MN_AC2_1 MP_AC2_1
*.KEEPER stage=1 S1 MN_I4_1 MP_I4_1
*.KEEPER stage=2 M2 MN_AC2_2 MP_AC2_2
*.KEEPER stage=2 S2 MN_I4_2 MP_I4_2
*.KEEPER stage=3 M3 MN_AC2_3 MP_AC2_3
*.KEEPER stage=3 S3 MN_I4_3 MP_I4_3
* stage 1 (first: meets the asynchronous D)
MN_I0_1 DB1 D VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_I0_1 DB1 D VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN_I0B_1 DBB1 DB1 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_I0B_1 DBB1 DB1 VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MP_P1_1 M1 CLK DB1 VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MP_P2_1 MB1 CLK DBB1 VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MN_I1_1 N11 M1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP_I1_1 N11 M1 VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MN_I2_1 N21 MB1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP_I2_1 N21 MB1 VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MN_AC1_1 N11 DB1 MB1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_AC1_1 N11 DB1 MB1 VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MN_AC2_1 N21 DBB1 M1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_AC2_1 N21 DBB1 M1 VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MN_S1_1 S1 CLK N11 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN_S2_1 SB1 CLK N21 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN_I3_1 SB1 S1 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP_I3_1 SB1 S1 VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN_I4_1 S1 SB1 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP_I4_1 S1 SB1 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* stage 2
MN_I0_2 DB2 S1 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_I0_2 DB2 S1 VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN_I0B_2 DBB2 DB2 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_I0B_2 DBB2 DB2 VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MP_P1_2 M2 CLK DB2 VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP_P2_2 MB2 CLK DBB2 VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MN_I1_2 N12 M2 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_I1_2 N12 M2 VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MN_I2_2 N22 MB2 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_I2_2 N22 MB2 VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MN_AC1_2 N12 DB2 MB2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_AC1_2 N12 DB2 MB2 VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MN_AC2_2 N22 DBB2 M2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_AC2_2 N22 DBB2 M2 VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MN_S1_2 S2 CLK N12 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN_S2_2 SB2 CLK N22 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN_I3_2 SB2 S2 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP_I3_2 SB2 S2 VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN_I4_2 S2 SB2 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP_I4_2 S2 SB2 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* stage 3
MN_I0_3 DB3 S2 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_I0_3 DB3 S2 VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN_I0B_3 DBB3 DB3 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_I0B_3 DBB3 DB3 VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MP_P1_3 M3 CLK DB3 VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP_P2_3 MB3 CLK DBB3 VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MN_I1_3 N13 M3 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_I1_3 N13 M3 VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MN_I2_3 N23 MB3 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_I2_3 N23 MB3 VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MN_AC1_3 N13 DB3 MB3 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_AC1_3 N13 DB3 MB3 VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MN_AC2_3 N23 DBB3 M3 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_AC2_3 N23 DBB3 M3 VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MN_S1_3 S3 CLK N13 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN_S2_3 SB3 CLK N23 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN_I3_3 SB3 S3 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP_I3_3 SB3 S3 VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN_I4_3 S3 SB3 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP_I4_3 S3 SB3 VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN_IO_3 Q SB3 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP_IO_3 Q SB3 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
