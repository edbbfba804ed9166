* sehold_sync2_tgff: two-stage synchroniser of TG master-slave flip-flops
* (cdl/sehold_tgff_x1.cdl per stage, devices suffixed _<stage>, nets NET<stage>).
* Hand-written from the circuit (docs/flops.md): stage 1 has no output
* inverter; stage 2's input inverter reads stage 1's slave node S1 (= Q of a
* flop). Each stage has its own clock inverters CB<s>/CP<s>.
* Stage 1's master (input inverter, master TG, master keeper, I1) is widened
* to NMOS 0.44 / PMOS 0.80 for a faster regenerative loop (docs/flops.md,
* first-stage widths).
.SUBCKT sehold_sync2_tgff D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
* Keepers, one line "*.KEEPER stage=S NODE DEVICES" each: the devices holding storage node NODE of stage S
*   (their terminals on NODE are the keeper's output; bench/ff/plant_keeper.tcl)
*.KEEPER stage=1 M1 MN_K1B_1 MP_K1B_1
*.KEEPER stage=1 S1 MN_K2B_1 MP_K2B_1
*.KEEPER stage=2 M2 MN_K1B_2 MP_K1B_2
*.KEEPER stage=2 S2 MN_K2B_2 MP_K2B_2
* stage 1 (first: meets the asynchronous D)
MN_C1_1 CB1 CLK VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_C1_1 CB1 CLK VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN_C2_1 CP1 CB1 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_C2_1 CP1 CB1 VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN_I0_1 DB1 D VSS VSS sg13_lv_nmos m=1 w=0.44u l=0.13u ng=1
MP_I0_1 DB1 D VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MN_T1_1 M1 CB1 DB1 VSS sg13_lv_nmos m=1 w=0.44u l=0.13u ng=1
MP_T1_1 M1 CP1 DB1 VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MN_I1_1 MB1 M1 VSS VSS sg13_lv_nmos m=1 w=0.44u l=0.13u ng=1
MP_I1_1 MB1 M1 VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MN_K1A_1 XN1 MB1 VSS VSS sg13_lv_nmos m=1 w=0.44u l=0.13u ng=1
MN_K1B_1 M1 CP1 XN1 VSS sg13_lv_nmos m=1 w=0.44u l=0.13u ng=1
MP_K1A_1 XP1 MB1 VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MP_K1B_1 M1 CB1 XP1 VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MN_T2_1 S1 CP1 MB1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_T2_1 S1 CB1 MB1 VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN_I2_1 SB1 S1 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_I2_1 SB1 S1 VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN_K2A_1 YN1 SB1 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN_K2B_1 S1 CB1 YN1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_K2A_1 YP1 SB1 VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MP_K2B_1 S1 CP1 YP1 VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
* stage 2
MN_C1_2 CB2 CLK VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_C1_2 CB2 CLK VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN_C2_2 CP2 CB2 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_C2_2 CP2 CB2 VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN_I0_2 DB2 S1 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_I0_2 DB2 S1 VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN_T1_2 M2 CB2 DB2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_T1_2 M2 CP2 DB2 VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN_I1_2 MB2 M2 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_I1_2 MB2 M2 VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN_K1A_2 XN2 MB2 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN_K1B_2 M2 CP2 XN2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_K1A_2 XP2 MB2 VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MP_K1B_2 M2 CB2 XP2 VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN_T2_2 S2 CP2 MB2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_T2_2 S2 CB2 MB2 VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN_I2_2 SB2 S2 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_I2_2 SB2 S2 VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN_K2A_2 YN2 SB2 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN_K2B_2 S2 CB2 YN2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP_K2A_2 YP2 SB2 VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MP_K2B_2 S2 CP2 YP2 VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN_IO_2 Q SB2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP_IO_2 Q SB2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
