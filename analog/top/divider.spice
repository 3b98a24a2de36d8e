.subckt divider vdd vss clk div div8
xstage1 vdd vss clk half1 half1b tspc_div2
xstage2 vdd vss half1 half2 half2b tspc_div2
xstage3 vdd vss half2 div8 half3b tspc_div2
xstage4 vdd vss div8 div half4b tspc_div2
.ends
