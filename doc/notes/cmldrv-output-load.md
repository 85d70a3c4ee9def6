# Output driver load resistors

## 1 Failure

The first cut of hoarlo_cmldrv had rsil load resistors on clk_p and clk_n. A probe run of one rsil (w = 2 µm, l = 70 µm, schematic) gave 246 Ω at typical, 350 Ω at slow and 195 Ω at fast. With a fixed 2 mA tail these values give a differential swing of about 0.78 V peak-to-peak at fast and 1.4 V at slow. The low end misses the 0.8 V aimed at, and at the high end the base-collector junction of the conducting output transistor is forward biased by about 0.35 V at 105 °C.

## 2 Cause

rsil has a temperature coefficient of 3100 ppm/K, and the slow corner is also the hot one, so its process and temperature shifts add.

## 3 Fix

The output loads are rppd (w = 4 µm, l = 3.6 µm). A probe run of that resistor gave 251 Ω at typical, 277 Ω at slow and 227 Ω at fast, so the swing now follows the tail current within about 10%. rppd also takes about a tenth of the area of rsil for the same resistance, which lowers the load on clk_p and clk_n. The predriver loads and its level-shift resistor are rppd for the same reason.
