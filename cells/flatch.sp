* flatch: StrongARM latch (NMOS input pair, CLK tail switch, cross-coupled NMOS and PMOS, PMOS precharge of
* the outputs and of the input-pair drains while CLK is low) followed by a NAND SR latch that holds the
* decision while the StrongARM resets. CLK high = evaluate, CLK low = reset, no static current.
* Q = 1 when V(INP) > V(INN) at the rising edge of CLK; Q holds until the next rising edge.
* Nodes: XN/XP drains of the INP/INN devices, ON/OP StrongARM outputs (ON falls when INP wins).
.subckt flatch INP INN CLK Q QB VDDA VSS
XM0 CS CLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ tail switch: about 0.6 mA peak so the pair integrates in about 100 ps
XM1 XN INP CS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 um^2: offset sigma about 4 mV differential (0.1 LSB at the interpolator slope)
XM2 XP INN CS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matched to XM1
XM3 ON OP XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ regenerating NMOS, minimum length for a short time constant
XM4 OP ON XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to XM3
XM5 ON OP VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ regenerating PMOS, restores the losing output to VDDA
XM6 OP ON VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to XM5
XM7 ON CLK VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output precharge: resets in about 0.5 ns, small clock load
XM8 OP CLK VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output precharge, matched to XM7
XM9 XN CLK VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ input-drain precharge: removes memory of the last decision
XM10 XP CLK VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ input-drain precharge, matched to XM9
* NAND SR latch: Q = NAND(ON, QB), QB = NAND(OP, Q); both inputs high during reset, so it holds. ON and OP
* drive the bottom NMOS of each stack (source on VSS, drain at 0 V in either state), so the StrongARM
* outputs see the same load whatever the held state: no decision-dependent offset (hysteresis)
XM11 Q ON VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small gate: light load on the StrongARM output
XM12 Q QB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holding pull-up
XM13 Q QB NQ VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ series pull-down, feedback on top
XM14 NQ ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ series pull-down on VSS, small gate: state-independent load on ON
XM15 QB OP VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror of XM11 for a symmetric load
XM16 QB Q VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holding pull-up
XM17 QB Q NQB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ series pull-down, feedback on top
XM18 NQB OP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ series pull-down on VSS, matched to XM14
.ends flatch
