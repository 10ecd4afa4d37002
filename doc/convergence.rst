Convergence of the decks
========================

The pfd, loop, paths, inject and settle benches read a pump charge of a few aC per REF cycle, a PFD error below a
picosecond or a spur near -50 dBc from a transient. Those figures must come from the circuit and not from ngspice's
time steps. At ngspice's default reltol of 1e-3 the loop deck never cut its step below the 25 ps cap that the bench
set, so the PFD and pump edges were crossed in 25 ps steps and the pump's charge was misread by an amount that moved
with the operating point (design review, T2; design failures, feedback from stage 3 and the restoring loop). This
note finds one setting at which the figures hold still, on the pfd deck and on the loop deck at tt, and records it.

The rule
--------

A setting is converged when halving its step cap, and separately halving its reltol, moves the charge per REF cycle
by less than 3 aC and the PFD error (or the pfd deck's zero-charge skew) by less than 0.2 ps. Where the grid holds no
exact half (after 25 ps, and after 5e-4 and 5e-5) the next finer value on the grid stands in, which is the stricter
test. The converged setting is the cheapest one that passes, counted in the time points that ngspice writes, with
the looser reltol taken at equal points. A setting whose finer neighbour is not on the grid cannot be judged and is
not picked.

The setting found is **reltol 1e-3 with the step capped at 5 ps**. It is ``spice.CONVERGED`` in
``benches/spice.py``, the one place the benches take it from (``spice.converged()``), and every deck that reads a pump
charge, a PFD error below a picosecond or a spur runs at it: the loop bench's bracket and ten-cycle runs, the loop
runs, the pfd bench, the paths bench's walking run and its PFD and pump run, the inject bench's two walking runs that
read the REF-path offset, and the transistor phase steps of ``benches/settle.py``. Runs that only find a band or a
free-running frequency keep their coarser step.

The pfd deck
------------

The figures below are from the schematic at tt (27 °C, 1.8 V), from one run of ``make pfd-converge`` on 2026-12-24,
which is ``signoff sim signoff/pfdconverge/pfdconverge.toml pfd_converge --corner tt --out build/pfd-converge``,
the bench ``python3 -m benches.pfd --converge``. The deck is the pfd bench's own: refd from the REF path (pulse_gen
and match_delay), FB from the retime flop, the PFD and the pump in band 3, and the pump's output held at VCTRL_LO
(0.8090 V at tt). A secant at the converged setting put the zero-charge skew at -8.272 ps (FB after refd positive).
Each of the 20 settings then ran one transient of ten lead cycles and three read points, at that skew and 10 ps
either side, each a settling cycle and two read cycles. A setting's zero-charge skew is where the line through its
three points crosses zero. The minutes are those of one ngspice run while seven to nine other simulations shared the
machine's eight cores, and the run took 26.4 minutes in all. The run wrote the same table to ``grid.csv`` in its
folder, and the table below was copied from it.

.. list-table::
   :header-rows: 1

   * - reltol
     - Step cap (ps)
     - Charge at -10, 0, +10 ps (aC per REF cycle)
     - Zero-charge skew (ps)
     - Time points
     - Minutes
     - Change at half the cap (aC, ps)
     - Change at the next reltol (aC, ps)
   * - 1e-03
     - 25
     - -123.66, 11.41, 78.72
     - -12.018
     - 9952
     - 0.37
     - 43.77, 3.748
     - 84.89, 1.930
   * - 5e-04
     - 25
     - -38.77, 21.31, 65.05
     - -13.947
     - 10269
     - 0.37
     - 41.10, 5.676
     - 38.15, 5.075
   * - 1e-04
     - 25
     - -76.93, 17.94, 78.96
     - -8.873
     - 12988
     - 0.52
     - 12.97, 0.395
     - 12.76, 0.354
   * - 5e-05
     - 25
     - -79.66, 5.17, 85.04
     - -8.519
     - 15388
     - 0.64
     - 7.80, 0.234
     - 2.48, 0.175
   * - 1e-05
     - 25
     - -80.51, 2.69, 85.33
     - -8.344
     - 23887
     - 0.97
     - 0.14, 0.003
     - no finer reltol
   * - 1e-03
     - 10
     - -79.89, 3.91, 72.20
     - -8.270
     - 21540
     - 0.65
     - 12.34, 0.131
     - 0.02, 0.001
   * - 5e-04
     - 10
     - -79.87, 3.89, 72.18
     - -8.271
     - 21540
     - 0.64
     - 12.32, 0.128
     - 2.86, 0.206
   * - 1e-04
     - 10
     - -81.04, 4.96, 75.04
     - -8.478
     - 21866
     - 0.85
     - 9.45, 0.084
     - 2.20, 0.193
   * - 5e-05
     - 10
     - -79.98, 5.77, 77.24
     - -8.285
     - 22346
     - 0.80
     - 7.32, 0.107
     - 8.06, 0.061
   * - 1e-05
     - 10
     - -80.65, 2.66, 85.30
     - -8.346
     - 29366
     - 1.14
     - 0.79, 0.053
     - no finer reltol
   * - 1e-03
     - 5
     - -82.59, 2.23, 84.55
     - -8.402
     - 41208
     - 1.23
     - 2.01, 0.013
     - 0.04, 0.003
   * - 5e-04
     - 5
     - -82.58, 2.20, 84.51
     - -8.399
     - 41208
     - 1.20
     - 1.95, 0.014
     - 0.05, 0.005
   * - 1e-04
     - 5
     - -82.63, 2.18, 84.49
     - -8.394
     - 41208
     - 1.28
     - 1.91, 0.012
     - 0.07, 0.002
   * - 5e-05
     - 5
     - -82.57, 2.20, 84.56
     - -8.392
     - 41227
     - 0.97
     - 1.84, 0.011
     - 2.18, 0.007
   * - 1e-05
     - 5
     - -80.39, 2.91, 86.09
     - -8.399
     - 42561
     - 1.66
     - 0.99, 0.017
     - no finer reltol
   * - 1e-03
     - 2.5
     - -81.00, 2.07, 86.55
     - -8.388
     - 80308
     - 1.73
     - no finer cap
     - 0.12, 0.003
   * - 5e-04
     - 2.5
     - -81.08, 1.95, 86.45
     - -8.386
     - 80308
     - 1.81
     - no finer cap
     - 0.09, 0.004
   * - 1e-04
     - 2.5
     - -81.16, 1.91, 86.40
     - -8.382
     - 80308
     - 2.27
     - no finer cap
     - 0.00, 0.000
   * - 5e-05
     - 2.5
     - -81.16, 1.92, 86.40
     - -8.381
     - 80308
     - 2.48
     - no finer cap
     - 0.04, 0.001
   * - 1e-05
     - 2.5
     - -81.15, 1.92, 86.44
     - -8.382
     - 80403
     - 3.18
     - no finer cap
     - no finer reltol

At 25 ps the charge moves by 38 to 85 aC and the zero by up to 5.7 ps between settings, and reltol 5e-4 reads worse
than 1e-3 there, so a tighter tolerance alone does not rescue a coarse cap until 1e-5. At 10 ps the charge at +10 ps
still moves 12 aC when the cap halves. From 5 ps down every reltol agrees within 2.3 aC and 0.02 ps. Reltol 1e-3 with
a 5 ps cap is the cheapest setting that passes both halvings (2.01 aC and 0.013 ps at 2.5 ps, 0.04 aC and 0.003 ps at
5e-4). Reltol 1e-5 with a 25 ps cap writes fewer points (23887) and agrees with 10 ps within 0.14 aC, but no finer
reltol is on the grid to judge it, and it takes more Newton iterations a point; it was not picked.

The loop deck
-------------

The figures below are from the schematic at tt and 100 MHz REF, from one run of ``make converge`` on 2026-12-24, which
is ``signoff sim signoff/converge/converge.toml converge --corner tt --out build/converge`` with two cells at a time
while four to six other simulations shared the machine, the bench ``python3 -m benches.converge``. It ran the nine
cells of the halvings around the picked setting. It found the band and the free-running preset as the loop runs do
(band 3, the ring alone at 800.011 MHz at vctrl 1.06374 V, the whole deck at 800.120 MHz there, a ring gain of
1.680 GHz/V) and ran every cell at 1.06367 V, where the whole deck should run at 8 × REF. Each cell is the loop runs'
ten-cycle run with the same schedule: injection and the pump switch on together, and the charge into the filter
capacitors, the mean PFD error (FB after refd positive) and the spur on CK are read over the same ten REF cycles after
five cycles of lead. Every cell counted 8 CK cycles in each REF cycle. The table was copied from the run's printout.
An earlier ``make converge CELLS=all`` of the same day, whose machine was shut down after seven cells, gave the same
figures in those seven cells; the other cells of the whole grid (the coarser caps at the tighter tolerances, and
1e-5 below 5 ps) have not been run on the loop deck.

.. list-table::
   :header-rows: 1

   * - reltol
     - Step cap (ps)
     - Charge (aC per REF cycle)
     - PFD error (ps)
     - Spur (dBc)
     - Time points
     - Minutes
   * - 1e-3
     - 25
     - +5.96
     - +2.432
     - -54.26
     - 15710
     - 2.1
   * - 1e-3
     - 10
     - +3.18
     - +4.097
     - -55.92
     - 37818
     - 3.9
   * - 1e-3
     - 5
     - -0.68
     - +3.896
     - -53.40
     - 75179
     - 8.7
   * - 1e-3
     - 2.5
     - -1.26
     - +3.855
     - -52.84
     - 149899
     - 13.7
   * - 5e-4
     - 5
     - -0.71
     - +3.897
     - -53.40
     - 75179
     - 8.7
   * - 5e-4
     - 2.5
     - -1.29
     - +3.855
     - -52.84
     - 149899
     - 11.0
   * - 1e-4
     - 5
     - -0.73
     - +3.895
     - -53.40
     - 75179
     - 8.1
   * - 5e-5
     - 5
     - +0.51
     - +3.909
     - -53.31
     - 75558
     - 6.2
   * - 1e-5
     - 5
     - -0.10
     - +3.961
     - -53.32
     - 83987
     - 6.7

At 10 ps against 5 ps the charge moves 3.86 aC, over the 3 aC of the rule, and the PFD error 0.20 ps. At 1e-3 with a
5 ps cap, halving the cap moves the charge by 0.58 aC and the error by 0.041 ps, and halving the reltol moves them by
0.03 aC and 0.001 ps, so that setting is converged on the loop deck too (the bench prints the same pick). Down to 1e-5
at 5 ps the charge stays within 1.2 aC and the error within 0.07 ps of it. The spur moves by 0.56 dB at the halved cap.
The pfd deck and the loop deck pick the same setting.

The repeat at the zero
----------------------

``make loop-converge ZERO_RUN=FOLDER`` reruns the loop bench's run at the zero at tt and 100 MHz at half the setting
(``OMEGA_SETTING=half``: reltol 5e-4 with a 2.5 ps cap), from the band, vctrl and schedule that the bench wrote in
``zero_run.json``. The two runs must agree within 3 aC and 0.5 dB, which the bench prints as ``settings_agree``.

The repeat was run once, from the tt folder of the ``make loop-runs`` of 2026-12-24 (schematic, ``signoff sim
signoff/loopruns/loopruns.toml loop_runs --corner tt`` with ``OMEGA_LOOP=converge``, 14.86 minutes). At the zero
(1.06353 V) it read +8.97 aC per REF cycle against +9.65 aC at the converged setting, 0.69 aC apart, and a PFD error of
+4.96 against +5.00 ps, so the charge and the error agree. The spur read -71.56 against -72.46 dBc, 0.90 dB apart,
which misses the 0.5 dB asked, although the spur lies 37 dB below its -35 dBc row there. Why the spur moves at that
level was not traced, and the miss stays on the pending list under loop_converge_repeat with these figures.

Rerunning
---------

``make pfd-converge`` runs the pfd deck's whole grid (about 26 minutes on one core). ``make converge`` runs the nine
cells of the halvings around the present setting on the loop deck (two at a time), and ``make converge CELLS=all`` the
whole grid; its table is kept in ``build/converge/spec/converge/tt/convergence.json`` after each cell and can be read
again with ``python3 -m benches.converge FILE``.
