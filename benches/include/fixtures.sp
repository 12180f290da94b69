* bench fixtures shared by every deck
.include photodiode.sp

* supply through the package's 0.5 ohm; supplyac = 1 makes it the AC source
vsupply supply 0 dc {vdd} ac {supplyac}
rsupply supply vdd 0.5

* reference current: 50 uA sink with its 10 Mohm output resistance
ibias iref 0 50u
rbias iref 0 10meg

* next stage's estimated load on the output
cload out 0 100f

* clock: 50 MHz, 100 ps edges, through 100 ohm as from the receiver's clock buffer
* Its first rising edge comes at 10 ns
vclk clkdrive 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rclk clkdrive clk 100
