* ============================================================================
* startup.sp   Stand-in oscillator with a fast start and early crossings
* ============================================================================
* The deck's .param lines set fsix, gain, pushing and swing as for
* standin.sp, and growth, rise, chirp and glitch for the start. The swing
* grows as a logistic centred on growth with a time constant rise, and the
* frequency runs chirp times faster while the swing is small. The phase is
* the closed form of that frequency's integral.
*
* Above nominal vdda, glitch adds two pulses to outp in the first 25 ps,
* which take the differential output through zero twice while the ring
* itself is still tiny. A count of rising crossings from the start is then
* two ahead in that run only.

vdda   vdda 0 {vdda}
vddd   vddd 0 {vdd}

vctl   vctrl  0 1.25
vb0    band0  0 0
vb1    band1  0 0
vb2    band2  0 0
vb3    band3  0 0
vb4    band4  0 0

* early pulses, as a source so that their corners are time points
vpulse pulses 0 pwl(0 0 5p 0 10p 1 15p -1 20p 1 25p 0)

bcode  bandcode 0 v = (v(band0) + 2*v(band1) + 4*v(band2) + 8*v(band3) + 16*v(band4)) / v(vddd)
bfreq  frequency 0 v = fsix*(1 + 0.053*6)/(1 + 0.053*v(bandcode)) + gain*(v(vctrl) - 1.25) + pushing*(v(vdda) - vdda)

* softplus of (time - growth)/rise, written so that it cannot overflow
bsoft  soft 0 v = (time - growth)/(2*rise) + abs(time - growth)/(2*rise) + ln(1 + exp(-abs(time - growth)/rise))
bswing envelope 0 v = 1/(1 + exp(-(time - growth)/rise))
bphase phase 0 v = v(frequency)*(time + chirp*(time - rise*v(soft) + rise*ln(1 + exp(-growth/rise))))
bextra extra 0 v = glitch*u(v(vdda) - vdda - 1m)*v(pulses)

boutp  outp 0 v = 1.5 - swing*v(envelope)*sin(2*pi*v(phase)) + v(extra)
boutn  outn 0 v = 1.5 + swing*v(envelope)*sin(2*pi*v(phase))

rcode  bandcode 0 1meg
rfreq  frequency 0 1meg
rsoft  soft 0 1meg
rswing envelope 0 1meg
rphase phase 0 1meg
rextra extra 0 1meg
routp  outp 0 1k
routn  outn 0 1k
