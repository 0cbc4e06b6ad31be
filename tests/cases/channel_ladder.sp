channel_ladder: interposer ladder alone, AC and one-UI pulse
* ============================================================================
* channel_ladder.sp          Interposer ladder with a capacitor far-pad load
* ============================================================================

.include ../../channel/interposer.spice

* ----------------------------------------------------------------------------
* AC, near pad forced
* ----------------------------------------------------------------------------
* A plain capacitor stands in for the far-pad cells (pad_esd, two slicer
* inputs and a dq_driver in Hi-Z), so the deck runs without the PDK.
VNEARA a_vn 0 dc 0 ac 1
RA1A   a_a1n 0 100
RA2A   a_a2n 0 100
XLINEA a_a1n a_vn a_a2n a_a1f a_vf a_a2f interposer
CFA1   a_a1f 0 300f
CFAV   a_vf  0 300f
CFA2   a_a2f 0 300f

* ----------------------------------------------------------------------------
* One-UI pulse, near pad forced
* ----------------------------------------------------------------------------
VNEART t_vn 0 pulse(0 1 100p 50p 50p 731.25p 100n)
RA1T   t_a1n 0 100
RA2T   t_a2n 0 100
XLINET t_a1n t_vn t_a2n t_a1f t_vf t_a2f interposer
CFT1   t_a1f 0 300f
CFTV   t_vf  0 300f
CFT2   t_a2f 0 300f

.control
set wr_singlescale
set wr_vecnames
ac dec 100 1meg 100g
wrdata channel_ac.txt v(a_vn) v(a_vf)
tran 0.5p 8n 0 0.5p
wrdata channel_tran.txt v(t_vn) v(t_vf)
.endc
.end
