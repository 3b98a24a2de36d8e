* Behavioural loop: pll_core with the stand-ins that the bench names, from preset at band 4 and trim 6
.param release=127n
.param stop=1.13u

* The bench includes pll_core and the divider with the named cells renamed to their stand-ins in
* benches/behavioural/loop_models.spice, and drives ref_source with the reference that it places
* on the divider's edges.

vsupply vdd 0 {vdd}

* CONTROLS
* Each control is driven through 1 k, as from the logic. preset falls and cp_en rises at release.
vbias_en bias_en_source 0 dc {vdd}
rbias_en bias_en_source bias_en 1k
vvco_en vco_en_source 0 dc {vdd}
rvco_en vco_en_source vco_en 1k
vcp_en cp_en_source 0 pwl(0 0 {release} 0 {release + 50p} {vdd})
rcp_en cp_en_source cp_en 1k
vpreset preset_source 0 pwl(0 {vdd} {release} {vdd} {release + 50p} 0)
rpreset preset_source preset 1k
rband0 band0 0 1k
rband1 band1 0 1k
rband2 band2 vdd 1k
rtrim0 trim0 0 1k
rtrim1 trim1 vdd 1k
rtrim2 trim2 vdd 1k
rtrim3 trim3 0 1k
rref ref_source ref_in 50

* LOOP
xpll vdd 0 bias_en vco_en cp_en preset ref_in band0 band1 band2 trim0 trim1 trim2 trim3 outp outn div div8 slip vctrl pll_core
coutp outp 0 100f
coutn outn 0 100f

* START
* The run starts from zero, where a noiseless symmetric oscillator stays at its balance point, so
* 30 fC goes across each tank once the supply is up, long before release.
.ic v(vctrl)=0.85 v(xpll.xlpf.zero)=0.85
ikick_vco xpll.tankp xpll.tankn pulse(0 1m 5n 20p 20p 10p 1)
ikick_ilfd xpll.ilfdp xpll.ilfdn pulse(0 1m 5n 20p 20p 10p 1)

* 50 steps a VCO cycle
.option method=trap
.save v(ref_in) v(div) v(vctrl) i(vsupply) v(xpll.up) v(xpll.dn)
.tran 1n {stop} 0 {1 / (50 * 4.8g)} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata loop_behavioural.txt v(ref_in) v(div) v(vctrl) i(vsupply) v(xpll.up) v(xpll.dn)
.endc
