* Stand-ins keep the ports of their leaves. A bench runs a block behaviourally by renaming its
* instance from CELL to CELL_model. Levels follow the corner's parameter vdd.

* BIAS
.subckt bias_model vdd vss en iref0 iref1 iref2 iref3 iref4 iref5 icp_ref
iref0 iref0 vss dc 25u
iref1 iref1 vss dc 25u
iref2 iref2 vss dc 25u
iref3 iref3 vss dc 25u
iref4 iref4 vss dc 25u
iref5 iref5 vss dc 25u
icp icp_ref vss dc 31u
.ends

* OSCILLATOR
* Phase is integrated in cycles on cphase. The band code is ignored, so the stand-in sits at
* 4.8 GHz at the preset voltage whatever band is applied. The integrator is held at zero in
* the operating point because a current into a capacitor has no DC solution.
.subckt vco_core_model vdd vss en vctrl band0 band1 band2 iref outp outn
.param f_centre=4.8g kvco=220meg v_centre=0.85 swing=0.6
rload vdd iref 30k
bphase vss phase i = (time > 0) ? 1p*(f_centre + kvco*(v(vctrl) - v_centre)) : 0
cphase phase vss 1p
rphase phase vss 1e15
bp tp vss v = v(vdd)/2 + swing*sin(2*pi*v(phase))
bn tn vss v = v(vdd)/2 - swing*sin(2*pi*v(phase))
rp tp outp 1
rn tn outn 1
.ends

* Phase-domain oscillator and dividers in one, for runs that fit it to the transistor VCO. The
* frequency is a quadratic in vctrl about v_centre. The divider outputs are taken from the phase
* itself, so no 4.8 GHz waveform limits the time step. c_vctrl stands in for the varactor wells on
* vctrl.
.subckt oscillator_model vdd vss vco_en vctrl band0 band1 band2 div div8
.param f_centre=4.8g kvco=220meg kvco2=0 v_centre=0.85 c_vctrl=0.25p
bphase vss phase i = (time > 0) ? 1p*(f_centre + kvco*(v(vctrl) - v_centre) + kvco2*(v(vctrl) - v_centre)*(v(vctrl) - v_centre)) : 0
cphase phase vss 1p
rphase phase vss 1e15
cvctrl vctrl vss {c_vctrl}
bdiv tdiv vss v = v(vdd)/(1 + exp(-100*sin(2*pi*v(phase)/32)))
bdiv8 tdiv8 vss v = v(vdd)/(1 + exp(-100*sin(2*pi*v(phase)/8)))
rdiv tdiv div 100
rdiv8 tdiv8 div8 100
.ends

.subckt vco_buf_model vdd vss inp inn iref inj
.param inj_bias=0.6 gain=0.5
rload vdd iref 30k
binj tinj vss v = inj_bias + gain*(v(inp) - v(inn))
rout tinj inj 100
.ends

* DIVIDERS
* Flip-flops are master-slave pairs of B-source latches with 5 ps time constants, so the
* stand-ins need no event-driven code beside transistor leaves. The 1 G leaks give a held
* state a DC path.
.subckt latch_model vdd vss clock data state
.param open=1 tau=5p
bstate vss state i = 10f/tau*(v(vdd)/(1 + exp(-20*(v(data) - v(vdd)/2))) - v(state))
+ / (1 + exp(-40*open*(v(clock) - v(vdd)/2)))
cstate state vss 10f
rstate state vss 1g
.ends

.subckt toggle_model vdd vss clock q qb
xmaster vdd vss clock qb master latch_model open=-1
xslave vdd vss clock master q latch_model open=1
bqb qb vss v = v(vdd) - v(q)
.ends

* The injection is AC coupled and squared before it clocks the toggle, and the output is
* rounded by 40 ps to keep the coil's current from the stiff source low.
.subckt ilfd_core_model vdd vss inj trim0 trim1 trim2 trim3 outp outn lsh
.param swing=0.4
cin inj inac 1p
rin inac vss 10k
rlsh lsh vss 1meg
bclock clock vss v = v(vdd)/(1 + exp(-40*v(inac)))
xtoggle vdd vss clock q qb toggle_model
rround q round 4k
cround round vss 10f
bp tp vss v = v(vdd) + swing*(v(round)/vdd - 0.5)
bn tn vss v = v(vdd) - swing*(v(round)/vdd - 0.5)
rp tp outp 2
rn tn outn 2
.ends

.subckt ilfd_buf_model vdd vss inp inn out
bout tout vss v = v(vdd)*(0.5 + 0.5*tanh(20*(v(inp) - v(inn))))
rout tout out 100
.ends

.subckt tspc_div2_model vdd vss clk q qb
xtoggle vdd vss clk state stateb toggle_model
bq tq vss v = v(state)
bqb tqb vss v = v(stateb)
rq tq q 200
rqb tqb qb 200
.ends

.subckt div_buf_model vdd vss in out
bout tout vss v = v(vdd)/(1 + exp(-40*(v(in) - v(vdd)/2)))
rout tout out 100
.ends

* PHASE DETECTOR AND PUMP
* The flip-flops are XSPICE digital models, because a continuous reset loop of B-source latches
* can settle at a mid-rail balance instead of pulsing. Each delay is set, as the defaults are 1 ns.
.subckt pfd_model vdd vss ref_in div preset up upb dn dnb slip
ain [ref_in div preset] [ref_clock div_clock preset_state] pfd_adc
ahigh high pfd_high
azero zero pfd_low
aup high ref_clock zero reset up_state upb_state pfd_flop
adn high div_clock zero reset dn_state dnb_state pfd_flop
aboth [up_state dn_state] both pfd_and
areset [both preset_state] reset pfd_or
aout [up_state upb_state dn_state dnb_state] [up upb dn dnb] pfd_dac
rslip slip vss 1k
.model pfd_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1f fall_delay=1f)
.model pfd_high d_pullup
.model pfd_low d_pulldown
.model pfd_flop d_dff(clk_delay=40p set_delay=1f reset_delay=40p rise_delay=1f fall_delay=1f ic=0)
.model pfd_and d_and(rise_delay=100p fall_delay=1f)
.model pfd_or d_or(rise_delay=1f fall_delay=1f)
.model pfd_dac dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends

.subckt cp_model vdd vss en icp_ref up upb dn dnb vctrl
.param icp=310u
rload vdd icp_ref 25k
bpump vss vctrl i = icp/(1 + exp(-40*(v(en) - v(vdd)/2)))
+ * (1/(1 + exp(-40*(v(up) - v(vdd)/2))) - 1/(1 + exp(-40*(v(dn) - v(vdd)/2))))
.ends

* LOOP FILTER
* The preset switch is ideal. C2 holds the whole 1.33 pF because the stand-in oscillator and
* pump add no load to vctrl.
.subckt lpf_model vdd vss preset vctrl
r1 vctrl zero 9.3k
c1 zero vss 25.7p
c2 vctrl vss 1.33p
bpreset target vss v = 0.85
spreset vctrl target preset vss lpf_switch
.model lpf_switch sw(vt={vdd/2} vh=0.1 ron=200 roff=1e12)
.ends

* COILS
.subckt coil_vco_model a b
.param inductance=1n
lseries a mid {inductance}
rseries mid b {30.159e9*inductance/coil_q}
.ends

.subckt coil_ilfd_model a b ct
.param half=1.5n
la a mida {half}
ra mida ct {15.080e9*half/coil_q}
lb b midb {half}
rb midb ct {15.080e9*half/coil_q}
.ends

.subckt coil_shunt_model a b
.param inductance=3n
lseries a mid {inductance}
rseries mid b {30.159e9*inductance/coil_q}
.ends

* OUTPUT
.subckt cml_buf_model vdd vss inp inn iref outp outn
.param swing=0.2
rload vdd iref 30k
bp tp vss v = v(vdd) - swing - swing*tanh(5*(v(inp) - v(inn)))
bn tn vss v = v(vdd) - swing + swing*tanh(5*(v(inp) - v(inn)))
rp tp outp 200
rn tn outn 200
.ends

* LOOP WITH A FITTED OSCILLATOR
* pll_core with vco_core, its coil, vco_buf, cml_buf, the ILFD with its coils and buffer and the
* TSPC chain given way to oscillator_model, and with the wire loads of inj and clk2g4, which lie
* inside it. Every other line is pll_core's own, and the loop bench fails where they differ. outp
* and outn are held by 1 G.
.subckt pll_core_model vdd vss bias_en vco_en cp_en preset ref_in band0 band1 band2 trim0 trim1 trim2 trim3 outp outn div div8 slip vctrl
.param f_centre=4.8g kvco=220meg kvco2=0 v_centre=0.85 c_vctrl=0.25p

* BIAS
xbias vdd vss bias_en iref_vco iref_vco_buf iref_cml iref_spare3 iref_spare4 iref_spare5 icp_ref bias

* OSCILLATOR AND DIVIDERS
xoscillator vdd vss vco_en vctrl band0 band1 band2 div div8 oscillator_model f_centre={f_centre} kvco={kvco} kvco2={kvco2} v_centre={v_centre}
+ c_vctrl={c_vctrl}

* PHASE DETECTOR AND PUMP
xpfd vdd vss ref_in div preset up upb dn dnb slip pfd
xcp vdd vss cp_en icp_ref up upb dn dnb vctrl cp
xlpf vdd vss preset vctrl lpf

* OUTPUT
rhold_outp outp vss 1g
rhold_outn outn vss 1g

* WIRE LOADS
cw_vctrl vctrl vss 20f
cw_div div vss 13f
cw_ref_in ref_in vss 20f
cw_div8 div8 vss 25f
.ends
