* DAC model: sample and hold at the DAC rate with linear edges

.subckt dac_source common outp outn amplitude=75m tone=10meg rate=750meg rise=50p
.param phase=6.283185307179586*tone/rate
bplus outp common v = {amplitude}*(sin({phase}*(floor(time*{rate})-1)) + (sin({phase}*floor(time*{rate})) - sin({phase}*(floor(time*{rate})-1)))*min(1, (time - floor(time*{rate})/{rate})/{rise}))
bminus outn common v = -{amplitude}*(sin({phase}*(floor(time*{rate})-1)) + (sin({phase}*floor(time*{rate})) - sin({phase}*(floor(time*{rate})-1)))*min(1, (time - floor(time*{rate})/{rate})/{rise}))
.ends
