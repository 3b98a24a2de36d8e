* Output path: the VCO with its loads driving the CML buffer into the serializer's clock load
.param band0=0 $ band bits, least significant first
.param band1=1
.param band2=0
.param vctrl=0.85
.param supply={vdd} $ every source of the bench, bias and buffers included
.param steps=50 $ time steps a 4.8 GHz cycle
.param stop=6n

vsupply vdd 0 {supply}
ven en 0 {supply}
vband0 band0 0 {band0 * supply}
vband1 band1 0 {band1 * supply}
vband2 band2 0 {band2 * supply}

* BIAS
xbias vdd 0 en iref_vco iref_vco_buf iref_cml spare3 spare4 spare5 icp_ref bias
xpump_load icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8 l=0.6 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ the pump's reference unit

* TUNING
* In lock the pump is idle between its pulses, so vctrl sees the filter: R1 to a stiff source and C2.
vtune tune 0 {vctrl}
xr1 tune vctrl 0 sky130_fd_pr__res_high_po_0p35 l=8.5 $ 9.3 k
xc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, C2 less the varactor and pump load

* OSCILLATOR
xvco vdd 0 en vctrl band0 band1 band2 iref_vco tankp tankn vco_core
xcoil tankp tankn coil_vco
xvco_buf vdd 0 tankp tankn iref_vco_buf inj vco_buf
xinjection_load vdd inj 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=60 nf=48 ad=8.7 as=9.062 pd=73.92 ps=77 $ the ILFD's tail device, drain on vdd as it stays saturated there
cw_inj inj 0 10f

* OUTPUT BUFFER
xcml vdd 0 tankp tankn iref_cml outp outn cml_buf
xoutput_load_p outp 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 100 fF, the serializer's clock load
xoutput_load_n outn 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* A 10 mV kick either side of the midpoint starts the tank, as in the vco bench.
.ic v(tankp)={supply / 2 + 0.01} v(tankn)={supply / 2 - 0.01}

.save v(tankp) v(tankn) v(inj) v(outp) v(outn)
.option method=trap reltol=1e-4
.tran {1 / (steps * 4.8g)} {stop} 0 {1 / (steps * 4.8g)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata outbuf_output.txt v(tankp) v(tankn) v(inj) v(outp) v(outn)
.endc
