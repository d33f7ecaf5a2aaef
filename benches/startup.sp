PTAT bias start-up from the zero state, by enable and by supply ramp

* case 1: supply up at 0 ns with the cell asleep, en rises at 100 ns
vcc1 vcc1 0 pwl 0 0 20n {vdd}
ven1 en1 0 pwl 0 0 100n 0 100.05n {vdd}
venb1 enb1 0 pwl 0 0 20n {vdd} 100n {vdd} 100.05n 0
xbias1 vcc1 0 en1 enb1 pg1 pg1 cb1 ce1 tail1 lo1 ptat_bias

* case 2: en held at the supply, which ramps from 0 over 20 ns
vcc2 vcc2 0 pwl 0 0 20n {vdd}
ven2 en2 0 pwl 0 0 20n {vdd}
venb2 enb2 0 dc 0
xbias2 vcc2 0 en2 enb2 pg2 pg2 cb2 ce2 tail2 lo2 ptat_bias

* loads: LNA base replicas, quad tail diode, LO bias replica
xwcb1 cb1 0 cparasitic c=50f
vmcb1 cb1 cbd1 dc 0
xqcb1a cbd1 cbd1 0 0 npn13G2 Nx=1
xqcb1b cbd1 cbd1 0 0 npn13G2 Nx=1
xqcb1c cbd1 cbd1 0 0 npn13G2 Nx=1
xwce1 ce1 0 cparasitic c=50f
vmce1 ce1 ced1 dc 0
xqce1a ced1 ced1 0 0 npn13G2 Nx=1
xqce1b ced1 ced1 0 0 npn13G2 Nx=1
xqce1c ced1 ced1 0 0 npn13G2 Nx=1
xqce1d ced1 ced1 0 0 npn13G2 Nx=1
xwtail1 tail1 0 cparasitic c=50f
vmtail1 tail1 taild1 dc 0
xntail1 taild1 taild1 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xwlo1 lo1 0 cparasitic c=50f
vmlo1 lo1 lor1 dc 0
xrlo1 lor1 lod1 0 rppd w=0.5u l=17u b=0
xqlo1 lod1 lod1 0 0 npn13G2 Nx=1

xwcb2 cb2 0 cparasitic c=50f
vmcb2 cb2 cbd2 dc 0
xqcb2a cbd2 cbd2 0 0 npn13G2 Nx=1
xqcb2b cbd2 cbd2 0 0 npn13G2 Nx=1
xqcb2c cbd2 cbd2 0 0 npn13G2 Nx=1
xwce2 ce2 0 cparasitic c=50f
vmce2 ce2 ced2 dc 0
xqce2a ced2 ced2 0 0 npn13G2 Nx=1
xqce2b ced2 ced2 0 0 npn13G2 Nx=1
xqce2c ced2 ced2 0 0 npn13G2 Nx=1
xqce2d ced2 ced2 0 0 npn13G2 Nx=1
xwtail2 tail2 0 cparasitic c=50f
vmtail2 tail2 taild2 dc 0
xntail2 taild2 taild2 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xwlo2 lo2 0 cparasitic c=50f
vmlo2 lo2 lor2 dc 0
xrlo2 lor2 lod2 0 rppd w=0.5u l=17u b=0
xqlo2 lod2 lod2 0 0 npn13G2 Nx=1

.options method=gear
.control
save i(vmcb1) i(vmce1) i(vmtail1) i(vmlo1) i(vmcb2) i(vmce2) i(vmtail2) i(vmlo2)
+ v(vcc1) v(vcc2) v(pg1) v(pg2) v(xbias1.base) v(xbias2.base) v(cb1) v(cb2)
tran 0.1n 400n 0 0.1n uic
let n = length(time)

* the first point must be the zero state: supply, gates, bases and outputs all at ground
let zero_v = abs(v(vcc1)[0]) + abs(v(vcc2)[0]) + abs(v(pg1)[0]) + abs(v(pg2)[0])
let zero_v = zero_v + abs(v(xbias1.base)[0]) + abs(v(xbias2.base)[0]) + abs(v(cb1)[0]) + abs(v(cb2)[0])
let zero_mv = zero_v*1e3
echo start_zero_state_mv = $&zero_mv

* last sample outside 5% of the final value, over the four outputs of each case
let band = 0.05
let running = 1
let t1 = 0
foreach out vmcb1 vmce1 vmtail1 vmlo1
  let ibranch = i($out)
  let final = ibranch[n-1]
  if abs(final) lt 5u
    let running = 0
  end
  let outside = abs(ibranch/final - 1) gt band
  let tlast = vecmax(outside*time)
  if tlast gt t1
    let t1 = tlast
  end
end
let t2 = 0
foreach out vmcb2 vmce2 vmtail2 vmlo2
  let ibranch = i($out)
  let final = ibranch[n-1]
  if abs(final) lt 5u
    let running = 0
  end
  let outside = abs(ibranch/final - 1) gt band
  let tlast = vecmax(outside*time)
  if tlast gt t2
    let t2 = tlast
  end
end

let cb1 = abs(i(vmcb1)[n-1])*1e6
let cb2 = abs(i(vmcb2)[n-1])*1e6
echo final_ib_cb_enable_ua = $&cb1
echo final_ib_cb_ramp_ua = $&cb2

* a cell left in the zero state or a start not from zero gives no figure
if (running eq 1) and (zero_mv lt 1)
  let enable_ns = (t1 - 100n)*1e9
  let ramp_ns = t2*1e9
  let start = max(enable_ns, ramp_ns)
  echo start_enable_ns = $&enable_ns
  echo start_ramp_ns = $&ramp_ns
  echo start_ns = $&start
else
  echo start-up not measured: the cell did not run or did not start from zero
end
.endc
.end
