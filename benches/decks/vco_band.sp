* VCO core with its coil, bias, buffers and loads, in one band at one control voltage
.param band0=1 $ band bits, least significant first
.param band1=1
.param band2=0
.param vctrl=0.85
.param supply={vdd} $ every source of the bench, bias and buffers included

vsupply vdd 0 {supply}
vcore vdd vdd_core 0 $ meters the core current
ven en 0 {supply}
vband0 band0 0 {band0*supply}
vband1 band1 0 {band1*supply}
vband2 band2 0 {band2*supply}

* BIAS
xbias vdd 0 en iref_vco iref_vco_buf iref_cml iref_spare3 iref_spare4 iref_spare5 icp_ref bias
xpump_load icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8 l=0.6 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ the pump's reference diode

* LOOP FILTER
* The pump's output is a current, so the filter is the source impedance that vctrl sees.
vtune tune 0 {vctrl}
xr1 tune vctrl 0 sky130_fd_pr__res_high_po_0p35 l=8.5 $ 9.3 k
xc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, C2 less the varactor and pump load

* OSCILLATOR
xvco vdd_core 0 en vctrl band0 band1 band2 iref_vco tankp tankn vco_core
xcoil tankp tankn coil_vco

* VCO BUFFER
* The ILFD tail's drain sits near vdd less a pair VGS and stays saturated, so a copy with its drain
* on vdd gives the same gate load.
xvco_buf vdd 0 tankp tankn iref_vco_buf inj vco_buf
xinj_load vdd inj 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=60 nf=48 ad=8.7 as=9.062 pd=73.92 ps=77 $ as xtail in ilfd_core
cw_inj inj 0 10f

* OUTPUT BUFFER
xcml vdd 0 tankp tankn iref_cml outp outn cml_buf
xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 100 fF
xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* START
* A 10 mV kick either side of the midpoint starts the tank. A larger one leaves charge across the
* varactor coupling capacitors that takes tens of nanoseconds to bleed away, and kicks of 0.2 V
* stopped some runs in the kit's varactor model with a time step too small. The bench adds the
* starting voltages of vctrl, the tail gate and the varactor gates as a second .ic line.
.ic v(tankp)={supply/2 + 0.01} v(tankn)={supply/2 - 0.01}

* 6 ns at 1/50 of a cycle at 5 GHz
.option method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 4e-12 6e-09 0 4e-12
wrdata vco_band.txt v(tankp) v(tankn) i(vcore) v(xvco.bankp0) v(xvco.bandb0) v(xvco.bankn0) v(xvco.bankp1) v(xvco.bandb1) v(xvco.bankn1) v(xvco.bankp2) v(xvco.bandb2) v(xvco.bankn2) v(vctrl) v(xvco.gate) v(xvco.varp1) v(xvco.varn1) v(xvco.varp2) v(xvco.varn2) v(xvco.varp3) v(xvco.varn3) v(xvco.varp4) v(xvco.varn4)
.endc
