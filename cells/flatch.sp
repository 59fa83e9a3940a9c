* flatch: StrongARM latch (NMOS input pair on a current-limiting CLK tail, cross-coupled NMOS and PMOS, PMOS
* precharge of the outputs while CLK is low), two inverters that buffer its outputs, and a ratioed set/reset latch
* (cross-coupled inverters flipped by NMOS pull-downs) that holds the decision while the StrongARM resets.
* CLK high = evaluate, CLK low = reset, no static current. Q = 1 when V(INP) > V(INN) at the rising edge of CLK;
* Q holds until the next rising edge. Nodes: XN/XP drains of the INP/INN devices, ON/OP StrongARM outputs.
* Hazards:
* - Input load 19 fF an input with CLK low, 104 fF with CLK high (5 and 26 fF with the 4u/0.5u pair before; AC at
*   1 MHz, tt, schematic, by hand): behind the interpolator's 15.6 / 31 kohm it moves the fine path's delay, which
*   cdelay matches and the model's fit reads.
* - The tail trades speed for offset: CLK 50% to Q 50% for +-0.5 mV is 1.08 / 1.49 / 0.94 ns at tt / ss_cold /
*   ff_hot (benches/blocks/latch.sp), 0.64 / 0.98 / 0.50 with the 4u/0.13u tail switch before.
* - The StrongARM outputs drive only the two buffer inverters, whose load does not depend on the held decision: a
*   NAND SR latch on ON/OP loaded them by the Miller effect of the held state, a memory of about 1.5 mV.
* Offset 2.62 mV rms differential over 30 mismatch samples, worst 7.0 mV, memory band at most 0.25 mV (make
* flatch-offset, doc/records/flatch_offset_tt.txt, tt, schematic); 9.63 mV rms with the sizes before. The shares
* beside the devices: first-order sensitivity to the device's Vth, L and W times the kit's mismatch (by hand, tt).
.subckt flatch INP INN CLK Q QB VDDA VSS
XM0 CS CLK VSS VSS sg13_lv_nmos w=1.25u l=0.52u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u $ current-limiting tail, W/L 2.4 (0.32 mA peak at tt, by hand; 0.96 mA as a 4u/0.13u switch): the input pair keeps a low overdrive and gains over XM3/XM4
XM1 XN INP CS VSS sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 8 um^2: 1.4 mV input-referred (by hand, tt); 4u/0.5u gave 3.2 mV
XM2 XP INN CS VSS sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ matched to XM1
XM3 ON OP XN VSS sg13_lv_nmos w=8u l=0.26u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ regenerating NMOS: 1.5 mV input-referred (by hand, tt), 7.3 mV at 2u/0.13u; 0.5u long was slower (latch.sp by hand: 1.94 ns against 1.64 at ss_cold, 4u pairs)
XM4 OP ON XP VSS sg13_lv_nmos w=8u l=0.26u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matched to XM3
XM5 ON OP VDDA VDDA sg13_lv_pmos w=3u l=0.26u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ regenerating PMOS, restores the losing output to VDDA: 0.16 mV input-referred (by hand, tt), 1.3 mV at 2u/0.13u
XM6 OP ON VDDA VDDA sg13_lv_pmos w=3u l=0.26u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matched to XM5
XM7 ON CLK VDDA VDDA sg13_lv_pmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u $ output precharge: 1.25u so the CLK load stays near the old one (11.0 fF a latch at tt against 11.5; latch.sp)
XM8 OP CLK VDDA VDDA sg13_lv_pmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u $ output precharge, matched to XM7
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
