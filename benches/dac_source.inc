* DAC model: sample and hold at the DAC rate with linear edges
* A second tone rides on the first in series, so both share the sample instants

.subckt dac_source common outp outn amplitude=75m tone=10meg amplitude2=0 tone2=20meg rate=750meg rise=50p
.param phase=6.283185307179586*tone/rate
.param phase2=6.283185307179586*tone2/rate
bplus midp common v = {amplitude}*(sin({phase}*(floor(time*{rate})-1)) + (sin({phase}*floor(time*{rate})) - sin({phase}*(floor(time*{rate})-1)))*min(1, (time - floor(time*{rate})/{rate})/{rise}))
bminus midn common v = -{amplitude}*(sin({phase}*(floor(time*{rate})-1)) + (sin({phase}*floor(time*{rate})) - sin({phase}*(floor(time*{rate})-1)))*min(1, (time - floor(time*{rate})/{rate})/{rise}))
bplus2 outp midp v = {amplitude2}*(sin({phase2}*(floor(time*{rate})-1)) + (sin({phase2}*floor(time*{rate})) - sin({phase2}*(floor(time*{rate})-1)))*min(1, (time - floor(time*{rate})/{rate})/{rise}))
bminus2 outn midn v = -{amplitude2}*(sin({phase2}*(floor(time*{rate})-1)) + (sin({phase2}*floor(time*{rate})) - sin({phase2}*(floor(time*{rate})-1)))*min(1, (time - floor(time*{rate})/{rate})/{rise}))
.ends
