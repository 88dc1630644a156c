* glosar output code readout

* Output code, read from dout
bcode code 0 v = u(v(dout9)-vdd/2)*512 + u(v(dout8)-vdd/2)*256 + u(v(dout7)-vdd/2)*128
+ + u(v(dout6)-vdd/2)*64 + u(v(dout5)-vdd/2)*32 + u(v(dout4)-vdd/2)*16 + u(v(dout3)-vdd/2)*8
+ + u(v(dout2)-vdd/2)*4 + u(v(dout1)-vdd/2)*2 + u(v(dout0)-vdd/2)
