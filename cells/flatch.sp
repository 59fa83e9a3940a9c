* flatch: StrongARM latch (NMOS input pair, CLK tail switch, cross-coupled NMOS and PMOS, PMOS precharge of
* the outputs while CLK is low), two inverters that buffer its outputs, and a ratioed set/reset latch
* (cross-coupled inverters flipped by NMOS pull-downs) that holds the decision while the StrongARM resets.
* CLK high = evaluate, CLK low = reset, no static current.
* Q = 1 when V(INP) > V(INN) at the rising edge of CLK; Q holds until the next rising edge.
* Nodes: XN/XP drains of the INP/INN devices, ON/OP StrongARM outputs (ON falls when INP wins).
* The StrongARM outputs drive only the two buffer inverters, whose load does not depend on the held
* decision: a NAND SR latch on ON/OP loaded them through its pull-ups by the Miller effect of the held
* state and gave the decision a memory of about 1.5 mV (alternating decisions for +-1 mV).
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
* output buffers: the StrongARM outputs see the same two gates whatever the held state
XM9 SN ON VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ buffer pull-up: SN rises within about 60 ps when ON falls
XM10 SN ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ buffer pull-down: SN held low while ON is precharged
XM11 RN OP VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to XM9
XM12 RN OP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matched to XM10
* set/reset latch: SN pulls QB low (Q = 1), RN pulls Q low (Q = 0); both low during reset, so it holds
XM13 QB SN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ set: overpowers the weak holding pull-up XM15
XM14 Q RN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset: matched to XM13
XM15 QB Q VDDA VDDA sg13_lv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holding pull-up, long and narrow so the set device wins
XM16 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holding pull-down
XM17 Q QB VDDA VDDA sg13_lv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matched to XM15
XM18 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matched to XM16
.ends flatch
