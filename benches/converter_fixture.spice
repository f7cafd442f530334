* bafsc converter fixture

* Clock, whose levels follow the cell as the oscillator's do, and reference
vclk clk_unit 0 pulse(0 1 100n 2n 2n 123n 250n)
bclk clk_src 0 v = v(vbat) * v(clk_unit)
rclk clk_src clk 50
vrefs vref_src 0 {vref}
rref vref_src vref 2k

* Macro, with the rail current sensed at its pin
xdut vbat 0 vout_pin vref clk en pgood bafsc
vsense vout_pin vout 0

* Output capacitor with its ESR
resr vout cap_top 0.1
cout cap_top 0 4.7n

* Logic's estimated 3 uA, which d_cosim does not draw
rlogic vout 0 367k

* Released load
vload vout load_top 0
bload load_top 0 i = {iload} * high(v(pgood) - 0.55)

* Stop timer, which counts 1 V per microsecond once PGOOD is high
btimer 0 timer i = 1u * high(v(pgood) - 0.55)
ctimer timer 0 1p
rtimer timer 0 1G
