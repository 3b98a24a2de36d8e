* Calibration: band window on pll_core with the VCO on, the pump off and preset high
.param band0=0
.param band1=1
.param band2=0
.param trim0=1
.param trim1=1
.param trim2=1
.param trim3=0
.param preset_volts=0.85
.param vctrl_offset=0 $ start against the jump that the VCO's start leaves on vctrl
.param stop=15.5n

vsupply vdd 0 {vdd}

* CONTROLS
* Each control is driven through 1 k, as from the logic.
vbias_en bias_en_source 0 dc {vdd}
rbias_en bias_en_source bias_en 1k
vvco_en vco_en_source 0 dc {vdd}
rvco_en vco_en_source vco_en 1k
vcp_en cp_en_source 0 dc 0
rcp_en cp_en_source cp_en 1k
vpreset preset_source 0 dc {vdd}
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
vref ref_source 0 dc 0
rref ref_source ref_in 50

* LOOP
xpll vdd 0 bias_en vco_en cp_en preset ref_in band0 band1 band2 trim0 trim1 trim2 trim3 outp outn div div8 slip vctrl pll_core
coutp outp 0 100f
coutn outn 0 100f

* OPERATING POINT
* Without the node sets the operating point falls back on gmin stepping, where the varactor model
* reports range errors, and so it does with vctrl free. The PFD starts reset.
.nodeset v(xpll.tankp)={0.425 * vdd} v(xpll.tankn)={0.425 * vdd} v(xpll.ilfdp)={vdd} v(xpll.ilfdn)={vdd} v(xpll.inj)={0.465 * vdd}
.ic v(vctrl)={preset_volts + vctrl_offset} v(xpll.xlpf.zero)={preset_volts} v(xpll.xpfd.hold_up)={vdd} v(xpll.xpfd.hold_dn)={vdd}
* Each TSPC stage starts as it holds with its clock high, master low and precharge high. Left free,
* their dynamic nodes settle only on a balance of leakage, which gmin stepping cannot find with ss
* models at -40 C (doc/failures/loop-crossing-operating-point.md).
.ic v(xpll.xdivider.xstage1.master)=0 v(xpll.xdivider.xstage1.precharge)={vdd} v(xpll.xdivider.xstage2.master)=0 v(xpll.xdivider.xstage2.precharge)={vdd} v(xpll.xdivider.xstage3.master)=0 v(xpll.xdivider.xstage3.precharge)={vdd} v(xpll.xdivider.xstage4.master)=0 v(xpll.xdivider.xstage4.precharge)={vdd}

* KICKS
* About 0.9 pC across the ILFD tank and 1.2 pC across the VCO tank, near the swing each holds
ikick_ilfd xpll.ilfdp xpll.ilfdn pulse(0 30m 50p 10p 10p 10p 1)
ikick_vco xpll.tankp xpll.tankn pulse(0 40m 50p 10p 10p 10p 1)

* 50 steps a VCO cycle
.option method=trap
.save v(div8) v(xpll.tankp) v(xpll.tankn) v(vctrl) v(xpll.xvco.gate) v(xpll.xvco.varp1) v(xpll.xvco.varn1) v(xpll.xvco.varp2) v(xpll.xvco.varn2) v(xpll.xvco.varp3) v(xpll.xvco.varn3) v(xpll.xvco.varp4) v(xpll.xvco.varn4)
.tran 1n {stop} 0 {1 / (50 * 4.8g)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata calibration_band.txt v(div8) v(xpll.tankp) v(xpll.tankn) v(vctrl) v(xpll.xvco.gate) v(xpll.xvco.varp1) v(xpll.xvco.varn1) v(xpll.xvco.varp2) v(xpll.xvco.varn2) v(xpll.xvco.varp3) v(xpll.xvco.varn3) v(xpll.xvco.varp4) v(xpll.xvco.varn4)
.endc
