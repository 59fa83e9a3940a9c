* interp: second even-folding stage and current-mode interpolation by 8 in one block: two NMOS 4-input
* max quads F_0 = EF(A = G_-1, B = G_1) and F_1 = EF(A = G_0, B = G_2), each on its own tail with a PD
* series switch; every quad device is split by its drain into unit fingers (m = weight) feeding 32 rppd
* loads, so V(IkP) - V(IkN) = R ((8-j) F_0 + j F_1)/64 for k = j and R ((8-j) F_1 - j F_0)/64 for k = 8+j:
* output k crosses zero at x = k + 16m and is positive for x mod 32 in (k, k+16).
* Each output pair carries I/8 in total (I = one tail), so the 16 pairs share both tails.
.subckt interp GM1P GM1N G0P G0N G1P G1N G2P G2N I0P I0N I1P I1N I2P I2N I3P I3N I4P I4N I5P I5N I6P I6N I7P I7N I8P I8N I9P I9N I10P I10N I11P I11N I12P I12N I13P I13N I14P I14N I15P I15N VB PDB MODEB VDDA VSS
* tails: 100 bias units each, 200 uA at MODE=1; at MODE=0 (1 uA a unit) a second 100 units joins through a
* MODEB switch, so the quads keep 200 uA in both modes; the PD switches cut both
XMT0 T0 VB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=100 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 100 copies of the w=1u l=2u bias unit (one 100 um wide device runs 2.4x the unit's density): 200 uA for F_0
XMS0 T0 PDB S0 VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ PD switch, minimum length for low off-leakage; about 30 mV at 200 uA
XMD0 TD0 VB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=100 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ Doppler tail: 100 more units, 100 uA at MODE=0, keeps F_0's swing
XMM0 T0 MODEB TD0 VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ MODE switch of the Doppler tail, minimum length: off (and leaking little) in B-mode
XMT1 T1 VB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=100 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 100 copies of the w=1u l=2u bias unit (one 100 um wide device runs 2.4x the unit's density): 200 uA for F_1
XMS1 T1 PDB S1 VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ PD switch, minimum length for low off-leakage; about 30 mV at 200 uA
XMD1 TD1 VB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=100 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ Doppler tail: 100 more units, 100 uA at MODE=0, keeps F_1's swing
XMM1 T1 MODEB TD1 VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ MODE switch of the Doppler tail, minimum length: off (and leaking little) in B-mode
* quad devices: 64 fingers of w=0.5u l=0.25u each (32 um per device, 8 um^2 of gate on each G node): about
* 3 uA/um at 100 uA, moderate inversion, so F stays near-sinusoidal (more compression flattens F and
* moves the interpolated crossings further); l=0.25u (not minimum) halves the dl and DIBL share of the
* finger ratios, since the fingers of one device see drains up to 0.2 V apart
* quad F_0, A device on GM1P: 64 units of w=0.5u split by drain
XM0AP_0N I0N GM1P S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=8 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 8 of 8 into output 0: 8 unit fingers of the 64
XM0AP_1N I1N GM1P S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=7 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 7 of 8 into output 1: 7 unit fingers of the 64
XM0AP_2N I2N GM1P S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=6 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 6 of 8 into output 2: 6 unit fingers of the 64
XM0AP_3N I3N GM1P S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=5 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 5 of 8 into output 3: 5 unit fingers of the 64
XM0AP_4N I4N GM1P S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=4 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 4 of 8 into output 4: 4 unit fingers of the 64
XM0AP_5N I5N GM1P S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=3 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 3 of 8 into output 5: 3 unit fingers of the 64
XM0AP_6N I6N GM1P S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=2 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 2 of 8 into output 6: 2 unit fingers of the 64
XM0AP_7N I7N GM1P S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 1 of 8 into output 7: 1 unit finger of the 64
XM0AP_9P I9P GM1P S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 1 of 8 into output 9: 1 unit finger of the 64
XM0AP_10P I10P GM1P S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=2 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 2 of 8 into output 10: 2 unit fingers of the 64
XM0AP_11P I11P GM1P S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=3 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 3 of 8 into output 11: 3 unit fingers of the 64
XM0AP_12P I12P GM1P S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=4 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 4 of 8 into output 12: 4 unit fingers of the 64
XM0AP_13P I13P GM1P S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=5 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 5 of 8 into output 13: 5 unit fingers of the 64
XM0AP_14P I14P GM1P S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=6 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 6 of 8 into output 14: 6 unit fingers of the 64
XM0AP_15P I15P GM1P S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=7 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 7 of 8 into output 15: 7 unit fingers of the 64
* quad F_0, A device on GM1N: 64 units of w=0.5u split by drain
XM0AN_0N I0N GM1N S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=8 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 8 of 8 into output 0: 8 unit fingers of the 64
XM0AN_1N I1N GM1N S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=7 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 7 of 8 into output 1: 7 unit fingers of the 64
XM0AN_2N I2N GM1N S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=6 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 6 of 8 into output 2: 6 unit fingers of the 64
XM0AN_3N I3N GM1N S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=5 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 5 of 8 into output 3: 5 unit fingers of the 64
XM0AN_4N I4N GM1N S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=4 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 4 of 8 into output 4: 4 unit fingers of the 64
XM0AN_5N I5N GM1N S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=3 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 3 of 8 into output 5: 3 unit fingers of the 64
XM0AN_6N I6N GM1N S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=2 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 2 of 8 into output 6: 2 unit fingers of the 64
XM0AN_7N I7N GM1N S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 1 of 8 into output 7: 1 unit finger of the 64
XM0AN_9P I9P GM1N S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 1 of 8 into output 9: 1 unit finger of the 64
XM0AN_10P I10P GM1N S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=2 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 2 of 8 into output 10: 2 unit fingers of the 64
XM0AN_11P I11P GM1N S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=3 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 3 of 8 into output 11: 3 unit fingers of the 64
XM0AN_12P I12P GM1N S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=4 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 4 of 8 into output 12: 4 unit fingers of the 64
XM0AN_13P I13P GM1N S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=5 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 5 of 8 into output 13: 5 unit fingers of the 64
XM0AN_14P I14P GM1N S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=6 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 6 of 8 into output 14: 6 unit fingers of the 64
XM0AN_15P I15P GM1N S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=7 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 7 of 8 into output 15: 7 unit fingers of the 64
* quad F_0, B device on G1P: 64 units of w=0.5u split by drain
XM0BP_0P I0P G1P S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=8 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 8 of 8 into output 0: 8 unit fingers of the 64
XM0BP_1P I1P G1P S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=7 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 7 of 8 into output 1: 7 unit fingers of the 64
XM0BP_2P I2P G1P S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=6 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 6 of 8 into output 2: 6 unit fingers of the 64
XM0BP_3P I3P G1P S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=5 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 5 of 8 into output 3: 5 unit fingers of the 64
XM0BP_4P I4P G1P S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=4 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 4 of 8 into output 4: 4 unit fingers of the 64
XM0BP_5P I5P G1P S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=3 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 3 of 8 into output 5: 3 unit fingers of the 64
XM0BP_6P I6P G1P S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=2 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 2 of 8 into output 6: 2 unit fingers of the 64
XM0BP_7P I7P G1P S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 1 of 8 into output 7: 1 unit finger of the 64
XM0BP_9N I9N G1P S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 1 of 8 into output 9: 1 unit finger of the 64
XM0BP_10N I10N G1P S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=2 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 2 of 8 into output 10: 2 unit fingers of the 64
XM0BP_11N I11N G1P S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=3 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 3 of 8 into output 11: 3 unit fingers of the 64
XM0BP_12N I12N G1P S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=4 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 4 of 8 into output 12: 4 unit fingers of the 64
XM0BP_13N I13N G1P S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=5 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 5 of 8 into output 13: 5 unit fingers of the 64
XM0BP_14N I14N G1P S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=6 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 6 of 8 into output 14: 6 unit fingers of the 64
XM0BP_15N I15N G1P S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=7 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 7 of 8 into output 15: 7 unit fingers of the 64
* quad F_0, B device on G1N: 64 units of w=0.5u split by drain
XM0BN_0P I0P G1N S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=8 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 8 of 8 into output 0: 8 unit fingers of the 64
XM0BN_1P I1P G1N S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=7 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 7 of 8 into output 1: 7 unit fingers of the 64
XM0BN_2P I2P G1N S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=6 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 6 of 8 into output 2: 6 unit fingers of the 64
XM0BN_3P I3P G1N S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=5 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 5 of 8 into output 3: 5 unit fingers of the 64
XM0BN_4P I4P G1N S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=4 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 4 of 8 into output 4: 4 unit fingers of the 64
XM0BN_5P I5P G1N S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=3 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 3 of 8 into output 5: 3 unit fingers of the 64
XM0BN_6P I6P G1N S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=2 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 2 of 8 into output 6: 2 unit fingers of the 64
XM0BN_7P I7P G1N S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 1 of 8 into output 7: 1 unit finger of the 64
XM0BN_9N I9N G1N S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 1 of 8 into output 9: 1 unit finger of the 64
XM0BN_10N I10N G1N S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=2 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 2 of 8 into output 10: 2 unit fingers of the 64
XM0BN_11N I11N G1N S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=3 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 3 of 8 into output 11: 3 unit fingers of the 64
XM0BN_12N I12N G1N S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=4 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 4 of 8 into output 12: 4 unit fingers of the 64
XM0BN_13N I13N G1N S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=5 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 5 of 8 into output 13: 5 unit fingers of the 64
XM0BN_14N I14N G1N S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=6 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 6 of 8 into output 14: 6 unit fingers of the 64
XM0BN_15N I15N G1N S0 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=7 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 7 of 8 into output 15: 7 unit fingers of the 64
* quad F_1, A device on G0P: 64 units of w=0.5u split by drain
XM1AP_1N I1N G0P S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 1 of 8 into output 1: 1 unit finger of the 64
XM1AP_2N I2N G0P S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=2 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 2 of 8 into output 2: 2 unit fingers of the 64
XM1AP_3N I3N G0P S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=3 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 3 of 8 into output 3: 3 unit fingers of the 64
XM1AP_4N I4N G0P S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=4 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 4 of 8 into output 4: 4 unit fingers of the 64
XM1AP_5N I5N G0P S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=5 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 5 of 8 into output 5: 5 unit fingers of the 64
XM1AP_6N I6N G0P S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=6 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 6 of 8 into output 6: 6 unit fingers of the 64
XM1AP_7N I7N G0P S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=7 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 7 of 8 into output 7: 7 unit fingers of the 64
XM1AP_8N I8N G0P S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=8 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 8 of 8 into output 8: 8 unit fingers of the 64
XM1AP_9N I9N G0P S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=7 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 7 of 8 into output 9: 7 unit fingers of the 64
XM1AP_10N I10N G0P S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=6 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 6 of 8 into output 10: 6 unit fingers of the 64
XM1AP_11N I11N G0P S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=5 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 5 of 8 into output 11: 5 unit fingers of the 64
XM1AP_12N I12N G0P S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=4 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 4 of 8 into output 12: 4 unit fingers of the 64
XM1AP_13N I13N G0P S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=3 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 3 of 8 into output 13: 3 unit fingers of the 64
XM1AP_14N I14N G0P S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=2 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 2 of 8 into output 14: 2 unit fingers of the 64
XM1AP_15N I15N G0P S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 1 of 8 into output 15: 1 unit finger of the 64
* quad F_1, A device on G0N: 64 units of w=0.5u split by drain
XM1AN_1N I1N G0N S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 1 of 8 into output 1: 1 unit finger of the 64
XM1AN_2N I2N G0N S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=2 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 2 of 8 into output 2: 2 unit fingers of the 64
XM1AN_3N I3N G0N S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=3 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 3 of 8 into output 3: 3 unit fingers of the 64
XM1AN_4N I4N G0N S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=4 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 4 of 8 into output 4: 4 unit fingers of the 64
XM1AN_5N I5N G0N S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=5 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 5 of 8 into output 5: 5 unit fingers of the 64
XM1AN_6N I6N G0N S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=6 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 6 of 8 into output 6: 6 unit fingers of the 64
XM1AN_7N I7N G0N S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=7 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 7 of 8 into output 7: 7 unit fingers of the 64
XM1AN_8N I8N G0N S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=8 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 8 of 8 into output 8: 8 unit fingers of the 64
XM1AN_9N I9N G0N S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=7 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 7 of 8 into output 9: 7 unit fingers of the 64
XM1AN_10N I10N G0N S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=6 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 6 of 8 into output 10: 6 unit fingers of the 64
XM1AN_11N I11N G0N S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=5 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 5 of 8 into output 11: 5 unit fingers of the 64
XM1AN_12N I12N G0N S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=4 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 4 of 8 into output 12: 4 unit fingers of the 64
XM1AN_13N I13N G0N S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=3 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 3 of 8 into output 13: 3 unit fingers of the 64
XM1AN_14N I14N G0N S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=2 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 2 of 8 into output 14: 2 unit fingers of the 64
XM1AN_15N I15N G0N S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 1 of 8 into output 15: 1 unit finger of the 64
* quad F_1, B device on G2P: 64 units of w=0.5u split by drain
XM1BP_1P I1P G2P S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 1 of 8 into output 1: 1 unit finger of the 64
XM1BP_2P I2P G2P S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=2 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 2 of 8 into output 2: 2 unit fingers of the 64
XM1BP_3P I3P G2P S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=3 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 3 of 8 into output 3: 3 unit fingers of the 64
XM1BP_4P I4P G2P S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=4 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 4 of 8 into output 4: 4 unit fingers of the 64
XM1BP_5P I5P G2P S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=5 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 5 of 8 into output 5: 5 unit fingers of the 64
XM1BP_6P I6P G2P S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=6 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 6 of 8 into output 6: 6 unit fingers of the 64
XM1BP_7P I7P G2P S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=7 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 7 of 8 into output 7: 7 unit fingers of the 64
XM1BP_8P I8P G2P S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=8 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 8 of 8 into output 8: 8 unit fingers of the 64
XM1BP_9P I9P G2P S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=7 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 7 of 8 into output 9: 7 unit fingers of the 64
XM1BP_10P I10P G2P S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=6 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 6 of 8 into output 10: 6 unit fingers of the 64
XM1BP_11P I11P G2P S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=5 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 5 of 8 into output 11: 5 unit fingers of the 64
XM1BP_12P I12P G2P S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=4 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 4 of 8 into output 12: 4 unit fingers of the 64
XM1BP_13P I13P G2P S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=3 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 3 of 8 into output 13: 3 unit fingers of the 64
XM1BP_14P I14P G2P S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=2 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 2 of 8 into output 14: 2 unit fingers of the 64
XM1BP_15P I15P G2P S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 1 of 8 into output 15: 1 unit finger of the 64
* quad F_1, B device on G2N: 64 units of w=0.5u split by drain
XM1BN_1P I1P G2N S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 1 of 8 into output 1: 1 unit finger of the 64
XM1BN_2P I2P G2N S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=2 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 2 of 8 into output 2: 2 unit fingers of the 64
XM1BN_3P I3P G2N S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=3 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 3 of 8 into output 3: 3 unit fingers of the 64
XM1BN_4P I4P G2N S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=4 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 4 of 8 into output 4: 4 unit fingers of the 64
XM1BN_5P I5P G2N S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=5 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 5 of 8 into output 5: 5 unit fingers of the 64
XM1BN_6P I6P G2N S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=6 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 6 of 8 into output 6: 6 unit fingers of the 64
XM1BN_7P I7P G2N S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=7 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 7 of 8 into output 7: 7 unit fingers of the 64
XM1BN_8P I8P G2N S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=8 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 8 of 8 into output 8: 8 unit fingers of the 64
XM1BN_9P I9P G2N S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=7 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 7 of 8 into output 9: 7 unit fingers of the 64
XM1BN_10P I10P G2N S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=6 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 6 of 8 into output 10: 6 unit fingers of the 64
XM1BN_11P I11P G2N S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=5 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 5 of 8 into output 11: 5 unit fingers of the 64
XM1BN_12P I12P G2N S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=4 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 4 of 8 into output 12: 4 unit fingers of the 64
XM1BN_13P I13P G2N S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=3 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 3 of 8 into output 13: 3 unit fingers of the 64
XM1BN_14P I14P G2N S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 m=2 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 2 of 8 into output 14: 2 unit fingers of the 64
XM1BN_15P I15P G2N S1 VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ weight 1 of 8 into output 15: 1 unit finger of the 64
* loads: one rppd per output node, about 15.6 kohm: I/16 at a crossing drops 0.2 V (common mode 1.0 V at tt,
* 0.93 V at ss_cold, inside the fine latch range); the full I/8 (0.4 V) still leaves the quad drains 0.2 V above
* their common source
XRL0P VDDA I0P VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
XRL0N VDDA I0N VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
XRL1P VDDA I1P VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
XRL1N VDDA I1N VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
XRL2P VDDA I2P VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
XRL2N VDDA I2N VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
XRL3P VDDA I3P VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
XRL3N VDDA I3N VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
XRL4P VDDA I4P VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
XRL4N VDDA I4N VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
XRL5P VDDA I5P VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
XRL5N VDDA I5N VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
XRL6P VDDA I6P VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
XRL6N VDDA I6N VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
XRL7P VDDA I7P VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
XRL7N VDDA I7N VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
XRL8P VDDA I8P VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
XRL8N VDDA I8N VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
XRL9P VDDA I9P VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
XRL9N VDDA I9N VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
XRL10P VDDA I10P VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
XRL10N VDDA I10N VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
XRL11P VDDA I11P VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
XRL11N VDDA I11N VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
XRL12P VDDA I12P VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
XRL12N VDDA I12N VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
XRL13P VDDA I13P VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
XRL13N VDDA I13N VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
XRL14P VDDA I14P VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
XRL14N VDDA I14N VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
XRL15P VDDA I15P VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
XRL15N VDDA I15N VSS rppd w=1u l=60u $ 60 squares, about 15.6 kohm: 16-19 mV per position at a crossing; pole 380 MHz at ss_cold with a latch and 10 fF
.ends interp
