* Loop settling run: bias, PFD, pump and filter on transistors, the oscillator and dividers a phase-domain stand-in fitted at the corner
.param band0=0
.param band1=1
.param band2=0
.param trim0=1
.param trim1=1
.param trim2=1
.param trim3=0
.param f_centre=4.8g
.param kvco=220meg
.param kvco2=0
.param v_centre=0.85
.param c_vctrl=1p
.param preset_volts=0.85
.param release=67n
.param pump_lead={4 / 75meg}
.param stop=1.05u

* The bench includes benches/behavioural/loop_models.spice, which holds pll_core_model, and drives
* ref_source with the reference that it places on the divider's edges.

vsupply vdd 0 {vdd}

* CONTROLS
* Each control is driven through 1 k, as from the logic. cp_en rises four logic cycles before preset
* falls, as the sequencer raises it, so the pump's sources are up on its first pulse. preset holds
* the PFD in reset until then.
vbias_en bias_en_source 0 dc {vdd}
rbias_en bias_en_source bias_en 1k
vvco_en vco_en_source 0 dc {vdd}
rvco_en vco_en_source vco_en 1k
vcp_en cp_en_source 0 pwl(0 0 {release - pump_lead} 0 {release - pump_lead + 50p} {vdd})
rcp_en cp_en_source cp_en 1k
vpreset preset_source 0 pwl(0 {vdd} {release} {vdd} {release + 50p} 0)
rpreset preset_source preset 1k
* The code bits are sources from vdd, so that the current a high bit draws from its pin (22 uA into
* each band pin of vco_core) is supplied by vsupply, as from a pin tied to vdd.
vband0 vdd band0_source {(1 - band0) * vdd}
rband0 band0_source band0 1k
vband1 vdd band1_source {(1 - band1) * vdd}
rband1 band1_source band1 1k
vband2 vdd band2_source {(1 - band2) * vdd}
rband2 band2_source band2 1k
vtrim0 vdd trim0_source {(1 - trim0) * vdd}
rtrim0 trim0_source trim0 1k
vtrim1 vdd trim1_source {(1 - trim1) * vdd}
rtrim1 trim1_source trim1 1k
vtrim2 vdd trim2_source {(1 - trim2) * vdd}
rtrim2 trim2_source trim2 1k
vtrim3 vdd trim3_source {(1 - trim3) * vdd}
rtrim3 trim3_source trim3 1k
rref ref_source ref_in 50

* LOOP
xpll vdd 0 bias_en vco_en cp_en preset ref_in band0 band1 band2 trim0 trim1 trim2 trim3 outp outn div div8 slip vctrl pll_core_model
+ f_centre={f_centre} kvco={kvco} kvco2={kvco2} v_centre={v_centre} c_vctrl={c_vctrl}
coutp outp 0 100f
coutn outn 0 100f

* OPERATING POINT
* Both filter nodes start at the preset divider's voltage, and the PFD starts reset.
.ic v(vctrl)={preset_volts} v(xpll.xlpf.zero)={preset_volts} v(xpll.xpfd.hold_up)={vdd} v(xpll.xpfd.hold_dn)={vdd}

* The stand-in has no 4.8 GHz waveform, so the step is set by the pump's edges.
.option method=trap
.save v(ref_in) v(div) v(vctrl) i(vsupply) v(xpll.up) v(xpll.dn)
.tran 1n {stop} 0 40p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata loop_settling.txt v(ref_in) v(div) v(vctrl) i(vsupply) v(xpll.up) v(xpll.dn)
.endc
