* Etaq channel
.subckt etaq vdd vss inp inn outp outn iref vcm d3 d2 d1 d0 pd

* pd, active high at a static CMOS level, turns every current source off and holds the outputs near vss.
* Its switches and their inverter sit in bias and the buffer.

* Bias lines and input common mode
xbias vdd vss iref vcm vbn vbp pd bias

* Filter and output buffer
* Close each SSF loop of biquad_n at its x node
xfirst vdd vss inp inn firstp firstn vbp d3 d2 d1 d0 loopp loopp loopn loopn biquad_n
* Close each SSF loop of biquad_p at its x' node
xsecond vdd vss firstp firstn secondp secondn vbn vbp d3 d2 d1 d0 loop2p loop2p loop2n loop2n biquad_p
xbuffer vdd vss secondp secondn outp outn vbn pd buffer

* Wiring between the blocks
* Each is the flat channel's extracted wiring on the net less the drawn blocks' own (make wiring), so that the
* rows on the blocks' extractions see the channel's routes too.
xwire_inp inp vss cparasitic c=18f
xwire_inn inn vss cparasitic c=18f
xwire_loopp loopp vss cparasitic c=11f
xwire_loopn loopn vss cparasitic c=11f
xwire_firstp firstp vss cparasitic c=19f
xwire_firstn firstn vss cparasitic c=19f
xwire_secondp secondp vss cparasitic c=9f
xwire_secondn secondn vss cparasitic c=9f
xwire_outp outp vss cparasitic c=4f
xwire_outn outn vss cparasitic c=4f
xwire_vbn vbn vss cparasitic c=44f
xwire_vbp vbp vss cparasitic c=54f
.ends
