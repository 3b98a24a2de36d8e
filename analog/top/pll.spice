.subckt pll_core vdd vss bias_en vco_en cp_en preset ref_in band0 band1 band2 trim0 trim1 trim2 trim3 outp outn div div8 slip vctrl

* BIAS
xbias vdd vss bias_en iref_vco iref_vco_buf iref_cml iref_spare3 iref_spare4 iref_spare5 icp_ref bias

* OSCILLATOR
xvco vdd vss vco_en vctrl band0 band1 band2 iref_vco tankp tankn vco_core
xcoil_vco tankp tankn coil_vco
xvco_buf vdd vss tankp tankn iref_vco_buf inj vco_buf

* INJECTION-LOCKED DIVIDER
xilfd vdd vss inj trim0 trim1 trim2 trim3 ilfdp ilfdn lsh ilfd_core
xcoil_ilfd ilfdp ilfdn vdd coil_ilfd
xcoil_shunt lsh vss coil_shunt
xilfd_buf vdd vss ilfdp ilfdn clk2g4 ilfd_buf

* TSPC CHAIN
xdivider vdd vss clk2g4 div div8 divider

* PHASE DETECTOR AND PUMP
xpfd vdd vss ref_in div preset up upb dn dnb slip pfd
xcp vdd vss cp_en icp_ref up upb dn dnb vctrl cp
xlpf vdd vss preset vctrl lpf

* OUTPUT
xcml vdd vss tankp tankn iref_cml outp outn cml_buf

* WIRE LOADS
* Routes between blocks, from the floorplan estimate
cw_inj inj vss 10f
cw_clk2g4 clk2g4 vss 5f
cw_vctrl vctrl vss 20f
cw_div div vss 13f
cw_ref_in ref_in vss 20f
cw_div8 div8 vss 25f

.ends
