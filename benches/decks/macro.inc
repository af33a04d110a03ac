* Leoc macro with its clock input and logic supply
xdut in out vcm code0 code1 code2 code3 code4 pd clk ready vdd vdd_logic 0 leoc
vlogic vdd_logic 0 {vdd}
rclk clock clk 100
