* clatch: StrongARM latch with two NMOS input pairs on one CLK tail switch (INP and RN on one side, INN and
* RP on the other, currents summed in the input drains), cross-coupled NMOS and PMOS, PMOS precharge of the
* outputs while CLK is low, followed by a ratioed set/reset latch that holds the decision during reset.
* Q = 1 when V(INP) - V(INN) > V(RP) - V(RN) at the rising edge of CLK. With both pairs at one common mode
* (input and ladder both about 0.8 V) the sides are equal at the crossing whatever the device law.
.subckt clatch INP INN RP RN CLK Q QB VDDA VSS
XM0 CS CLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ tail switch shared by both pairs
XM1 XN INP CS VSS sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.5 um^2: offset sigma about 8 mV (1 position), inside the encoder's -7/+9 window
XM2 XP INN CS VSS sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to XM1
XM3 XP RP CS VSS sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ reference pair equal to the input pair, so the crossing needs no device law
XM4 XN RN CS VSS sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to XM3
XM5 ON OP XN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ regenerating NMOS, minimum length
XM6 OP ON XP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to XM5
XM7 ON OP VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ regenerating PMOS
XM8 OP ON VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to XM7
XM9 ON CLK VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output precharge; the input drains follow through XM5/XM6
XM10 OP CLK VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output precharge, matched to XM9
* ratioed set/reset latch: ON falling pulls Q up through XM11, OP falling pulls QB up through XM12, and
* two cross-coupled inverters with a weak pull-down hold the decision while the StrongARM resets (both
* set devices off). The held state loads ON/OP a little differently (a memory of a fraction of a
* position), which the encoder's -7/+9 coarse window absorbs; two devices fewer than a NAND SR latch.
XM11 Q ON VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ set: overpowers the weak holding pull-down XM14
XM12 QB OP VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset: matched to XM11
XM13 Q QB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holding pull-up
XM14 Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holding pull-down, long and narrow so the set device wins
XM15 QB Q VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matched to XM13
XM16 QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matched to XM14
.ends clatch
