energy stand-in of the divide-by-3 benches, ideal sources and resistors only
* tests/test_energyraw.py adds the .control block with the write line of benches/divide3.inc.

* INPUT PERIOD AND OUTPUT
vperiod period_ns 0 1
vout out 0 pulse(0 1.2 500p 20p 20p 1480p 3n)

* CLOCK PIN: 100 uA while the clock is high, 500 ps of each 1 ns period
vin clkpin 0 pulse(0 1.2 400p 20p 20p 480p 1n)
vclk clkpin clk 0
rclk clk 0 12k

* SUPPLIES: each resistor draws a known current from its source
vdd vdd 0 1.2
rdd vdd 0 12k
vnw vnw 0 1.2
rnw vnw 0 120k
vpw vpw 0 -0.6
rpw vpw 0 60k
vdrv vdrv 0 1.2
rdrv vdrv 0 24k
vtwin vtwin 0 1.2
rtwin vtwin 0 48k
vload vload 0 1.2
rload vload 0 40k
vload2 vload2 0 1.2
rload2 vload2 0 60k

.tran 10p 40n
