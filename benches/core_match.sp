* Ophmix input match of the assembled macro, 0.7 to 3 GHz, choke and DC block included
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
xlo lo_p lo_n 0 lo_drive freq=2e9 vpp=0.5
xnext if_p if_n if_stage

* awake from the start; the reference clock is not needed for the match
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

.control
op
* CB bias current, returned through the choke
let cb_ma = v(xrf.choke_mid)/0.5*1e3
echo "cb_current_ma = $&cb_ma"

ac lin 231 0.7G 3G
let s11 = 2*v(port) - 1
let s11_mag = mag(s11)
let s11_db = vecmax(db(s11))
echo "s11_db = $&s11_db"

* Touchstone copy of the sweep
echo "! Ophmix S11 at rf_in, choke and DC block included" > match.s1p
echo "# Hz S RI R 50" >> match.s1p
let index = 0
let count = length(frequency)
while index < count
  let f_now = real(frequency[index])
  let s_re = real(s11[index])
  let s_im = imag(s11[index])
  echo "$&f_now $&s_re $&s_im" >> match.s1p
  let index = index + 1
end
.endc
.end
