Convergence of the loop deck
============================

The loop runs read a pump charge of a few aC per REF cycle, a PFD error of a few ps and a spur near -50 dBc from a
transient of the whole IP, so the transient must be fine enough that those figures come from the circuit and not from
ngspice's time steps. We check this on the ten-cycle run of the loop runs, repeated at one vctrl over a grid of
reltol and step cap, and take the setting from the rule of the design review (T2).

The run
-------

Every figure below is from the schematic, at tt (27 °C, 1.8 V) and 100 MHz REF, in one run of ``make converge
CELLS=all`` on 2026-12-24, which is
``signoff sim signoff/converge/converge.toml converge --corner tt --out build/converge`` with two cells at a time on a
shared machine. ``benches/converge.py`` finds the band and the free-running preset as the loop runs do (band 3, the
ring alone at 800.011 MHz at vctrl 1.06374 V, the whole deck at 800.120 MHz there, a gain of 1.680 GHz/V). Every
cell then runs at the same vctrl of 1.06367 V, the start point where the whole deck should run at 8 × REF. No bracket
was run, because the cell at reltol 1e-3 and a 5 ps cap already nets -0.68 aC per REF cycle there, well inside a
bracket step. Each cell is the loop runs' ten-cycle run with the same schedule: injection and the pump switch on
together, and the charge into the filter capacitors, the mean PFD error (FB after refd positive) and the spur on CK
are read over the same ten REF cycles after five cycles of lead.

TABLE

The points are the time points that ngspice wrote, and the minutes are those of one core while six to eight
simulations shared the machine's eight cores.

The pick
--------

A setting is converged when halving its step cap, and separately halving its reltol, moves the charge per REF cycle
by less than 3 aC and the PFD error by less than 0.2 ps. Where the grid holds no exact half (after 25 ps and after
5e-4) the next finer value on the grid stands in, which is the stricter test. The cheapest setting that passes is
taken.

PICK

Rerunning
---------

``make converge`` runs the nine cells of the halvings around the present setting (about 45 minutes on two cores), and
``make converge CELLS=all`` the whole grid. The table is printed at the end of the run and kept in
``build/converge/spec/converge/tt/convergence.json``, written after each cell.
