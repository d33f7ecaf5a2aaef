* Ophmix two-tone intermodulation, RF 2.02 and 2.025 GHz, LO 2 GHz, whole macro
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

* available power of each tone at the 50 ohm source
.param pin_dbm=-40
.param tone_dbm={pin_dbm}
.param tone_amplitude={sqrt(8*50*1e-3*pwr(10, tone_dbm/10))}

* both tones in series behind the board's one 50 ohm source resistor
vtone_low src tone_mid sin(0 {tone_amplitude} 2.02G)
vtone_high tone_mid 0 sin(0 {tone_amplitude} 2.025G)
xrf src port rf_in 0 rf_board
xlo lo_p lo_n 0 lo_drive freq=2e9 vpp=0.5
xnext if_p if_n if_next
xclk ref_clk 0 ref_clock vlogic={vlogic}

* wake at 22 ns, count 5
ven en 0 pulse(0 {vlogic} 21.985n 30p 30p 1 2)
ren en enable 50
vrst rst_n 0 {vlogic}
vc0 count0 0 {vlogic}
vc1 count1 0 0
vc2 count2 0 {vlogic}
vc3 count3 0 0

xcore rf_in lo_p lo_n if_p if_n ref_clk enable rst_n count0 count1 count2 count3 ready vcc vdd 0 ophmix_core

.control
save v(if_p) v(if_n) v(src)

* The IF tones at 15, 20, 25 and 30 MHz all repeat every 200 ns. scripts/two_tone.py reads
* one such window from 200 ns, 178 ns after enable and past the wake-up at every corner.
tran 2p 400n 0 10p
write two_tone.raw v(if_p) v(if_n) v(src)
.endc
.end
