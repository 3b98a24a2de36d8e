* One TSPC stage alone at a set clock, its q loaded by the next stage as in the chain
.param clock=2.4g

vsupply vdd vss {vdd}
vground vss 0 0
vclock source vss pulse(0 {vdd} 0 30p 30p {0.5/clock - 30p} {1/clock})
rsource source clk 100 $ ilfd_buf output resistance
xstage vdd vss clk q qb tspc_div2
xnext vdd vss q next nextb tspc_div2

* 40 clock cycles at 50 steps a cycle
.option method=trap
.tran {0.02/clock} {40/clock} 0 {0.02/clock}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata divider_stage.txt v(clk) v(q) v(next)
.endc
