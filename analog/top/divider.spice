.subckt divider vdd vss clk div div8
xstage1 vdd vss clk half1 half1b tspc_div2
xstage2 vdd vss half1 half2 half2b tspc_div2
xstage3 vdd vss half2 half3 half3b tspc_div2
xstage4 vdd vss half3 half4 half4b tspc_div2

* OUTPUT BUFFERS
* div8 runs to the logic and div to the PFD, whose input buffers read a slow edge late.
xdiv8_buf vdd vss half3 div8 div_buf
xdiv_buf vdd vss half4 div div_buf
.ends
