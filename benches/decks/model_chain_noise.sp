* Model bench: noise at the nodes where the divider path's edges form, the VCO tank held at its common mode
.param trim0=1
.param trim1=1
.param trim2=1
.param trim3=0

* The bench includes analog/top/divider.spice.

vsupply vdd 0 {vdd}
xbias vdd 0 vdd iref_vco iref_vco_buf iref_cml spare3 spare4 spare5 icp_ref bias
xpump_load icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8 l=0.6 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ the pump's reference unit

* TANK
* 150 ohm each side at resonance (Q 11, 0.93 nH at 4.8 GHz)
vtank tank 0 {vdd / 2}
rtank_p tank tankp 150
rtank_n tank tankn 150

* DIVIDER PATH
xvco_buf vdd 0 tankp tankn iref_vco_buf inj vco_buf
cw_inj inj 0 10f
vtrim0 trim0 0 {trim0 * vdd}
vtrim1 trim1 0 {trim1 * vdd}
vtrim2 trim2 0 {trim2 * vdd}
vtrim3 trim3 0 {trim3 * vdd}
xilfd vdd 0 inj trim0 trim1 trim2 trim3 ilfdp ilfdn lsh ilfd_core
xcoil_ilfd ilfdp ilfdn vdd coil_ilfd
xcoil_shunt lsh 0 coil_shunt
xilfd_buf vdd 0 ilfdp ilfdn clk2g4 ilfd_buf
cw_clk2g4 clk2g4 0 5f
xdivider vdd 0 clk2g4 div div8 divider
cw_div div 0 13f
cw_div8 div8 0 25f

* .noise needs an input source with an AC value; this one drives nothing but its own resistor.
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(inj) vnoise_input dec 10 1k 100g
setplot noise1
wrdata model_chain_noise_inj.txt onoise_spectrum
noise v(clk2g4) vnoise_input dec 10 1k 100g
setplot noise3
wrdata model_chain_noise_clk2g4.txt onoise_spectrum
noise v(xdivider.half1) vnoise_input dec 10 1k 100g
setplot noise5
wrdata model_chain_noise_half1.txt onoise_spectrum
noise v(xdivider.half2) vnoise_input dec 10 1k 100g
setplot noise7
wrdata model_chain_noise_half2.txt onoise_spectrum
noise v(div8) vnoise_input dec 10 1k 100g
setplot noise9
wrdata model_chain_noise_div8.txt onoise_spectrum
noise v(div) vnoise_input dec 10 1k 100g
setplot noise11
wrdata model_chain_noise_div.txt onoise_spectrum
.endc
