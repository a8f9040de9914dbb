* whole-circuit drive: supply, clock, reference and reset sources, load and the regulator

.include ../spice/sawreg_top.sp

* supply through its package and grid
VSUPPLY vin_source 0 {vdd}
RSUPPLY vin_source vin 0.2

* 500 MHz clock through 50 Ohm, rising edges 0.525 ns after each whole period, duty 45 to 55 %
.param duty=0.5
VCLK clk_source 0 pulse(0 {vdd} 0.5n 50p 50p {duty * 2n - 50p} 2n)
RCLK clk_source clk 50

* reference and reset through 1 kOhm
RREF vref_source vref 1k
RRST rst_source rst_n 1k

* load sink, fading below 0.1 V so that a start from 0 V is sane
VLOAD vout load_node 0
BLOAD load_node 0 i = v(load_ma) * 1m * min(1, max(v(load_node), 0) / 0.1)

XDUT vin 0 vout vref clk rst_n sawreg_top
