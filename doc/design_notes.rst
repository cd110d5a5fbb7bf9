Design notes
============

Each note records a design failure met on Etaq, its cause and its fix, with the run that shows it.
Runs named ``signoff sim`` were made with ``signoff sim signoff/etaq.toml BENCH --corner CORNER --samples 0``
on the schematic.

Floating switch gates in biquad_n's C2 banks
--------------------------------------------

The first cut drove each C2 switch gate of ``bank_n_c2`` from its code line through a PMOS with its gate on
vss. With the bit low that PMOS conducts only until the switch gate falls to about one threshold, and then
leaves the gate floating, with the PMOS drain junction forward-biased into its n-well on the code line. The
trim deck's operating point failed at the slow corner at code 0 ("timestep too small"), so ``trim`` printed
nothing there. The block benches passed only because they set ``.option rshunt=1e12``.

Each gate now hangs from its code line through 120 kohm of rhigh. The gate is defined with the bit high or
low, and above a few MHz it follows the output through Cgs, so the switch's Vgs does not carry the signal.
No deck sets ``rshunt`` any more, so a floating node fails its run. ``signoff sim`` of ``trim`` at the slow
corner now solves all 16 codes (best code 3, 151.9 MHz), and ``block_banks_n`` and ``block_bias`` solve at
typical, slow and fast without the shunt.

Transient figures measured outside the saved run
------------------------------------------------

The ``thd`` and ``dac`` decks saved from ``tstart`` (100 ns and 80 ns), and ngspice's first saved point lands
a few femtoseconds after it. The post-processing requires the window to lie inside the saved points, so it
refused every run and thd, mismatch_thd, function and function_typical printed no value at any corner.

Both decks now start saving 1 ns before the measured window (the DAC deck also runs 1 ns past it), and the window is
unchanged (two 10 MHz periods from 100 ns, and 16 periods of 150 MHz from 80 ns).

Short switches in biquad_p's C2 banks
-------------------------------------

The first cut drew the C2 switches of ``bank_p_c2`` 0.2 um long, against the plan's 0.5 um or more. At 0.2 um
the reverse short-channel effect gives no threshold relief, and x' sits at 0.39 V at the slow corner, so these
switches had the least overdrive of any in the channel. They are now 0.5 um long at the same widths (6 um per
LSB). The off-state residual is unchanged (812 fF at code 0 at the slow corner), and the switch pole lies at 5.6
GHz at slow, 4.2 GHz at slow and 85 C and 10.2 GHz at fast (``make blocks``, ``block_banks_p``). The longer
channels add gate capacitance from x' to the code lines, which are AC ground. In the CI run that the README
names, the typical bandwidth at the default code fell from 142.9 to 138.6 MHz against a ``signoff run`` of the
work tree with the 0.2 um switches, the typical corner now picks code 6 instead of 7, and the worst 600 MHz
attenuation fell from 53.2 to 50.4 dB, still far above 36 dB.
