* Ophmix LNA noise figure at 2 GHz in both gain modes, and the drop that cancellation gives
.include circuits/ptat_bias.sp
.include circuits/lna.sp
.include circuits/quad.sp
.include circuits/if_load.sp
.include circuits/level_shifter.sp
.include build/rtl/wake_sequencer.sp
.include circuits/ophmix_core.sp
.include benches/board.sp

vsupply vcc 0 {vdd}
vlogic vdd 0 {vlogic}
.param gain_mode=0

vrf src 0 dc 0 ac 1
xrf src port rf_in 0 rf_board
xlo lo_p lo_n 0 lo_drive freq=2e9 vpp=0
xnext if_p if_n if_next

ven enable 0 {vlogic}
vrst rst_n 0 {vlogic}
vclk ref_clk 0 0
vc0 count0 0 {vlogic}
vc1 count1 0 0
vc2 count2 0 {vlogic}
vc3 count3 0 0

* gain mode, 0 high gain and 1 low gain
vgain gain_low 0 {gain_mode*vlogic}

xcore rf_in lo_p lo_n if_p if_n ref_clk enable rst_n count0 count1 count2 count3 gain_low ready vcc vdd 0 ophmix_core

* CE input to ground for the cancellation check; 1 aF while measuring the LNA itself
cground xcore.xlna.bce 0 1e-18

.control
op
* The LO reaches the bases through coupling capacitors, so a static LO leaves both
* switches of each pair on. Their own noise is charged to the mixer, not the LNA.
noise v(xcore.out_cb,xcore.out_ce) vrf lin 1 2G 2G 1
setplot noise1
let s_total = onoise_spectrum^2
let s_switch = onoise_q.xcore.xquad.xq1.qnpn13g2^2 + onoise_q.xcore.xquad.xq2.qnpn13g2^2 + onoise_q.xcore.xquad.xq3.qnpn13g2^2 + onoise_q.xcore.xquad.xq4.qnpn13g2^2
let s_source = onoise_r.xrf.rsrc^2
let nf_lna = 10*log10((s_total - s_switch)/s_source)
let nf_all = 10*log10(s_total/s_source)
echo "nf_db = $&nf_lna"
echo "nf_with_switches_db = $&nf_all"
set nf_normal = $&nf_lna

* a second noise run makes plots of the same names, so drop the first
destroy all
alter cground = 1n
noise v(xcore.out_cb,xcore.out_ce) vrf lin 1 2G 2G 1
setplot noise1
let s_total_g = onoise_spectrum^2
let s_switch_g = onoise_q.xcore.xquad.xq1.qnpn13g2^2 + onoise_q.xcore.xquad.xq2.qnpn13g2^2 + onoise_q.xcore.xquad.xq3.qnpn13g2^2 + onoise_q.xcore.xquad.xq4.qnpn13g2^2
let s_source_g = onoise_r.xrf.rsrc^2
let nf_grounded = 10*log10((s_total_g - s_switch_g)/s_source_g)
let nf_drop = nf_grounded - $nf_normal
echo "nf_ce_grounded_db = $&nf_grounded"
echo "nf_drop_db = $&nf_drop"

* over the band with the CE stage back in, for the datasheet's curve
destroy all
alter cground = 1e-18
noise v(xcore.out_cb,xcore.out_ce) vrf lin 24 0.7G 3G 1
setplot noise1
let s_switch_band = onoise_q.xcore.xquad.xq1.qnpn13g2^2 + onoise_q.xcore.xquad.xq2.qnpn13g2^2 + onoise_q.xcore.xquad.xq3.qnpn13g2^2 + onoise_q.xcore.xquad.xq4.qnpn13g2^2
let nf_band = 10*log10((onoise_spectrum^2 - s_switch_band)/onoise_r.xrf.rsrc^2)
wrdata lna_nf_band.txt nf_band

* low gain
destroy all
alterparam gain_mode=1
reset
noise v(xcore.out_cb,xcore.out_ce) vrf lin 24 0.7G 3G 1
setplot noise1
let s_switch_low = onoise_q.xcore.xquad.xq1.qnpn13g2^2 + onoise_q.xcore.xquad.xq2.qnpn13g2^2 + onoise_q.xcore.xquad.xq3.qnpn13g2^2 + onoise_q.xcore.xquad.xq4.qnpn13g2^2
let nf_low_band = 10*log10((onoise_spectrum^2 - s_switch_low)/onoise_r.xrf.rsrc^2)
wrdata lna_nf_low_band.txt nf_low_band
destroy all
noise v(xcore.out_cb,xcore.out_ce) vrf lin 1 2G 2G 1
setplot noise1
let s_switch_low = onoise_q.xcore.xquad.xq1.qnpn13g2^2 + onoise_q.xcore.xquad.xq2.qnpn13g2^2 + onoise_q.xcore.xquad.xq3.qnpn13g2^2 + onoise_q.xcore.xquad.xq4.qnpn13g2^2
let nf_low = 10*log10((onoise_spectrum^2 - s_switch_low)/onoise_r.xrf.rsrc^2)
echo "nf_low_db = $&nf_low"
.endc
.end
