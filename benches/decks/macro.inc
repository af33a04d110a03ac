* Leoc macro with its clock and logic supply
xdut in out vcm code0 code1 code2 code3 code4 pd clk ready vdd vdd_logic 0 leoc
vlogic vdd_logic 0 {vdd}
vclk clock 0 pulse(0 {vdd} {clock_delay} 2n 2n 498n 1u)
rclk clock clk 100
