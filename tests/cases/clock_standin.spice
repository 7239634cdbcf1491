* stand-in for tha_clock with known figures, to test the clock bench's measurements
* SEF clock 0.4 V differential peak in phase with the pins' sine, SPA clock 0.3 V peak 20 ps behind it;
* 5 mA from VCC at 3.3 V; CML1's nodes fixed, its tail's drop following the pins' common mode.
.subckt tha_clock CLKP CLKN SCKP SCKN QCKP QCKN VQH VTK VKC VKH VCO EN VCC GND
bsp SCKP GND v = v(VCC) - 1.1 + 0.2 * sin(2 * 3.141592653589793 * 8e9 * time)
bsn SCKN GND v = v(VCC) - 1.1 - 0.2 * sin(2 * 3.141592653589793 * 8e9 * time)
bqp QCKP GND v = v(VCC) - 0.45 + 0.15 * sin(2 * 3.141592653589793 * 8e9 * (time - 20p))
bqn QCKN GND v = v(VCC) - 0.45 - 0.15 * sin(2 * 3.141592653589793 * 8e9 * (time - 20p))
bqh VQH GND v = v(VCC) - 0.3
rload VCC GND 660
* CML1's nodes
vx1n X1N GND 2.9
vx1p X1P GND 3.0
ve1 E1 GND 2.0
vk1 K1 GND 1.2
bt1 T1 GND v = 0.1 + 0.2 * (v(CLKP) + v(CLKN)) / 2 / 2.8
vd1 D1 GND 0.1
.ends tha_clock
