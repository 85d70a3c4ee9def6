* ============================================================================
* standin.sp   Sine oscillator with a set band, gain and pushing law
* ============================================================================
* The deck's .param lines set fsix (band 6 at vmid and nominal vdda), gain,
* pushing and swing. The frequency is constant within a run, so the phase
* is 2 pi f t exactly.

vdda   vdda 0 {vdda}
vddd   vddd 0 {vdd}

vctl   vctrl  0 1.25
vb0    band0  0 0
vb1    band1  0 0
vb2    band2  0 0
vb3    band3  0 0
vb4    band4  0 0

bcode  bandcode 0 v = (v(band0) + 2*v(band1) + 4*v(band2) + 8*v(band3) + 16*v(band4)) / v(vddd)
bfreq  frequency 0 v = fsix*(1 + 0.053*6)/(1 + 0.053*v(bandcode)) + gain*(v(vctrl) - 1.25) + pushing*(v(vdda) - vdda)
boutp  outp 0 v = 1.5 + swing*sin(2*pi*v(frequency)*time)
boutn  outn 0 v = 1.5 - swing*sin(2*pi*v(frequency)*time)

rcode  bandcode 0 1meg
rfreq  frequency 0 1meg
routp  outp 0 1k
routn  outn 0 1k
