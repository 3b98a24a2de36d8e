* ILFD with the VCO buffer, its own buffer and two TSPC stages, injected from a VCO tank or free-running
.param code=7 $ trim code, LSB first on trim0 to trim3
.param swing=1.2 $ differential peak of the VCO tank, V; 0 leaves the tank at its common mode
.param ghz=4.8 $ injection, GHz
.param time_step=4.1667e-12 $ 1/50 of the fastest cycle
.param stop_time=18.25e-9

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vvco_buf vdd vdd_vco_buf 0
vcore vdd vdd_ilfd 0 $ meters the core current
vbuffer vdd vdd_ilfd_buf 0 $ meters the buffer current

* BIAS
xbias vdd 0 en iref_vco iref_vco_buf iref_cml iref_spare3 iref_spare4 iref_spare5 icp_ref bias
xpump_load icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8 l=0.6 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ the pump's reference diode

* VCO TANK
* A sine through 150 ohm per side, the resistance of the VCO tank at resonance (Q 11, 0.93 nH at 4.8 GHz)
vtank_p drive_p 0 sin({vdd/2} {swing/2} {ghz*1e9} 0 0 0)
vtank_n drive_n 0 sin({vdd/2} {swing/2} {ghz*1e9} 0 0 180)
rtank_p drive_p tankp 150
rtank_n drive_n tankn 150

* DIVIDER
xvco_buf vdd_vco_buf 0 tankp tankn iref_vco_buf inj vco_buf
xilfd vdd_ilfd 0 inj trim0 trim1 trim2 trim3 ilfdp ilfdn lsh ilfd_core
xcoil_ilfd ilfdp ilfdn vdd_ilfd coil_ilfd
xcoil_shunt lsh 0 coil_shunt
xilfd_buf vdd_ilfd_buf 0 ilfdp ilfdn clk2g4 ilfd_buf
cw_inj inj 0 10f $ inj route
cw_clk2g4 clk2g4 0 5f $ clk2g4 route

* TSPC LOAD
* The first stage is loaded by the second as in the chain. The later stages do not load the ILFD buffer.
xstage1 vdd 0 clk2g4 half1 half1b tspc_div2
xstage2 vdd 0 half1 half2 half2b tspc_div2

* TRIM CODE
vtrim0 trim0 0 {vdd*(code - 2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim3 trim3 0 {vdd*floor(code/8)}

* START
* 70 fC across the ILFD tank, about 50 mV, starts it.
ikick ilfdp ilfdn pulse(0 1m 50p 20p 20p 50p 1)

.option method=trap
.tran {time_step} {stop_time} 0 {time_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata ilfd_divider.txt v(clk2g4) v(half1) v(ilfdp) v(ilfdn) i(vcore) i(vbuffer) v(xilfd.trimp0) v(xilfd.trimn0) v(xilfd.trimp1) v(xilfd.trimn1) v(xilfd.trimp2) v(xilfd.trimn2) v(xilfd.trimp3) v(xilfd.trimn3)
.endc
