.subckt pll_core vdd vss en preset ref_in band0 band1 band2 trim0 trim1 trim2 trim3 outp outn div div8 slip vctrl

* BIAS
xbias vdd vss en iref_vco iref_vco_buf iref_cml iref_spare3 iref_spare4 iref_spare5 icp_ref bias

* OSCILLATOR
xvco vdd vss en vctrl band0 band1 band2 iref_vco tankp tankn vco_core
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
xpfd vdd vss ref_in div up upb dn dnb slip pfd
xcp vdd vss en icp_ref up upb dn dnb vctrl cp
xlpf vdd vss preset vctrl lpf

* OUTPUT
xcml vdd vss tankp tankn iref_cml outp outn cml_buf

.ends
