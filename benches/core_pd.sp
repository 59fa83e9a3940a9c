* core_pd: the core alone in power-down (PD high, PDB low): current drawn from VDDA, REFT and REFB together
* VB comes from a five-unit diode on 10 uA, as the bias holds it in power-down; MODEB low (B-mode: the
* PMOS load shorts on). REFT and REFB are the bench's sources behind 25 ohm with 10 nF, the inputs 0.8 V
* behind 50 ohm; P outputs carry their even-folding gates (about 0.2 pF), R outputs their coarse latch gates.
* The current is averaged over the last microsecond of a 3 us transient (never from the operating point).
* Each source's average is counted by its magnitude, so a reference that takes current back from the
* ladder adds to the figure instead of hiding another's.
.include $ROOT/cells/core.sp

VVDDA vdda 0 {vdd}
VPD pd 0 {vdd}
VPDB pdb 0 0
VMODEB modeb 0 0
VINP inp_s 0 0.8
RINP inp_s inp 50
VINN inn_s 0 0.8
RINN inn_s inn 50
VREFT reft_s 0 1.14375
RREFT reft_s reft 25
CREFT reft 0 10n
VREFB refb_s 0 0.45625
RREFB refb_s refb 25
CREFB refb 0 10n
IVB 0 vb 10u
XDVB vb vb 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u

XCORE inp inn reft refb pd pdb modeb vb p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n
+ r0p r0n r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n r8p r8n r9p r9n vdda 0 core
CP0P p0p 0 0.2p
CP0N p0n 0 0.2p
CP1P p1p 0 0.2p
CP1N p1n 0 0.2p
CP2P p2p 0 0.2p
CP2N p2n 0 0.2p
CP3P p3p 0 0.2p
CP3N p3n 0 0.2p
CP4P p4p 0 0.2p
CP4N p4n 0 0.2p
CP5P p5p 0 0.2p
CP5N p5n 0 0.2p
CP6P p6p 0 0.2p
CP6N p6n 0 0.2p
CP7P p7p 0 0.2p
CP7N p7n 0 0.2p
CR0P r0p 0 20f
CR0N r0n 0 20f
CR1P r1p 0 20f
CR1N r1n 0 20f
CR2P r2p 0 20f
CR2N r2n 0 20f
CR3P r3p 0 20f
CR3N r3n 0 20f
CR4P r4p 0 20f
CR4N r4n 0 20f
CR5P r5p 0 20f
CR5N r5n 0 20f
CR6P r6p 0 20f
CR6N r6n 0 20f
CR7P r7p 0 20f
CR7N r7n 0 20f
CR8P r8p 0 20f
CR8N r8n 0 20f
CR9P r9p 0 20f
CR9N r9n 0 20f

.options method=gear reltol=1e-4
.tran 1n 3u

.control
run
meas tran i_vdda avg i(VVDDA) from=2u to=3u
meas tran i_reft avg i(VREFT) from=2u to=3u
meas tran i_refb avg i(VREFB) from=2u to=3u
let i_vdda_na = 1e9*abs(i_vdda)
let i_reft_na = 1e9*abs(i_reft)
let i_refb_na = 1e9*abs(i_refb)
let i_pd_ua = 1e-3*(i_vdda_na + i_reft_na + i_refb_na)
print i_vdda_na i_reft_na i_refb_na
print i_pd_ua
.endc
.end
