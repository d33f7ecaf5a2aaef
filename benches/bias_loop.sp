PTAT bias loop gain, loop broken between pgate and pgate_loop

vcc vcc 0 dc {vdd}
ven en 0 dc {vdd}
venb en_b 0 dc 0
xbias vcc 0 en en_b pg pgl cb ce tail lo ptat_bias

* loop break: DC closed through the inductor, AC test signal on pgate_loop
lbreak pg pgl 1e6
cinject inj pgl 1
vinject inj 0 dc 0 ac 1

* loads: LNA base replicas, quad tail diode, LO bias replica
xwcb cb 0 cparasitic c=50f
vmcb cb cbd dc 0
xqcba cbd cbd 0 0 npn13G2 Nx=1
xqcbb cbd cbd 0 0 npn13G2 Nx=1
xqcbc cbd cbd 0 0 npn13G2 Nx=1
xwce ce 0 cparasitic c=50f
vmce ce ced dc 0
xqcea ced ced 0 0 npn13G2 Nx=1
xqceb ced ced 0 0 npn13G2 Nx=1
xqcec ced ced 0 0 npn13G2 Nx=1
xqced ced ced 0 0 npn13G2 Nx=1
xwtail tail 0 cparasitic c=50f
vmtail tail taild dc 0
xntail taild taild 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xwlo lo 0 cparasitic c=50f
vmlo lo lor dc 0
xrlo lor lod 0 rppd w=0.5u l=17u b=0
xqlo lod lod 0 0 npn13G2 Nx=1

.control
* Core current per branch: the supply current less the four outputs, halved. The extraction
* renames the core's unit devices, so their own currents can't be read.
save all
op
let ioutputs = i(vmcb) + i(vmce) + i(vmtail) + i(vmlo)
let icore = (-i(vcc) - ioutputs)/2*1e6
echo core_current_ua = $&icore
echo pgate_v = $&v(pg)
set running = 0
if icore gt 5
  set running = 1
end

ac dec 50 1k 100g
let loop = v(pg)/v(pgl)
let loop_db = db(loop)
let peak = vecmax(loop_db)
let dc_gain = loop_db[0]
echo dc_gain_db = $&dc_gain

* the zero state has no loop gain to speak of, so a cell that did not run gives no figure
if $running eq 1
  echo peak_gain_db = $&peak
else
  echo loop gain not measured: the operating point is not the running one
end
.endc
.end
