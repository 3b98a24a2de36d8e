ILFD core free-running at trim code 0

* SUPPLY AND TAIL BIAS
* The tail gate sits on a replica of four tail fingers fed with 100 uA through 4.5 k, as vco_buf biases it.
vsupply vdd 0 {vdd}
ibias vdd tail_bias 100u
xreplica tail_bias tail_bias 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=4 ad=0.725 as=1.087 pd=6.16 ps=9.24
rfeed inj tail_bias 4.5k
cw_inj inj 0 10f

* CORE AND COILS
* Every trim bit low opens every switch, which gives the highest frequency of the bank.
xcore vdd 0 inj 0 0 0 0 outp outn lsh ilfd_core
xcoil outp outn vdd coil_ilfd
xshunt lsh 0 coil_shunt
ikick outp outn pulse(0 1m 50p 20p 20p 50p 1)

* MEASUREMENT
* Sixteen cycles after 8 ns of settling. A tank that has died out by then prints no frequency.
.option method=trap
.control
set num_threads=1
tran 8p 16n 0 8p
let tank = v(outp) - v(outn)
meas tran swing_v pp tank from=8n to=16n
meas tran first when tank=0 rise=1 td=8n
meas tran last when tank=0 rise=17 td=8n
if swing_v > 0.1
  let f_free_ghz = 16 / (last - first) / 1e9
  echo "swing_v = $&swing_v"
  echo "f_free_ghz = $&f_free_ghz"
end
.endc
.end
