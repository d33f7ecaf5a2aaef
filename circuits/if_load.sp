* Ophmix IF load and clamp
.subckt if_load if_p if_n clamp_off vcc gnd

xrp vcc if_p gnd rppd w=2u l=4.4u b=0         $ 600 ohm: 0.18 V drop at 0.3 mA
xrn vcc if_n gnd rppd w=2u l=4.4u b=0         $ equal to xrp
xcp vcc if_p cap_cmim w=32u l=32u                 $ 1.5 pF: LO and 2 LO filtered, IF pole near 80 MHz with the next stage
xcn vcc if_n cap_cmim w=32u l=32u                 $ equal to xcp

* clamp across the IF, on until released
xmcl if_p clamp_off if_n vcc sg13_hv_pmos w=120u l=0.45u ng=12 as=25.8p ad=25.8p ps=145.16u pd=145.16u   $ about 180 ohm on: the IF reads about 20 dB down until release, and 0.3 pF of gate for the shifter

.ends if_load
