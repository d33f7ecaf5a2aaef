* Ophmix conversion gain, RF 2.02 GHz, LO 2 GHz, whole macro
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

* LO swing at the pins, differential peak to peak; the rows sweep it over its range
.param lo_vpp=0.5

* -40 dBm available at 2.02 GHz
vrf src 0 sin(0 6.32m 2.02G)
xrf src port rf_in 0 rf_board
xlo lo_p lo_n 0 lo_drive freq=2e9 vpp={lo_vpp}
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
save v(if_p) v(if_n) v(rf_in)
tran 2p 280n 0 10p
write conversion.raw v(if_p) v(if_n) v(rf_in)
.endc
.end
