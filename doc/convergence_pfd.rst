Convergence of the pfd deck
===========================

The pfd bench reads the pump's net charge per REF cycle to a few aC, so its transient has to be converged well
beyond ngspice's defaults. We ran the bench's own deck at every pair of reltol and step cap below and keep the
cheapest setting at which the next finer step cap and the next finer reltol each move the charge by less than 3 aC
and the zero-charge skew by less than 0.2 ps (design review, T2). That setting is reltol 1e-3 with a 5 ps step cap,
which is ``spice.CONVERGED`` in ``benches/spice.py``.

The run
-------

The grid comes from ``make pfd-converge``, which runs ``python3 -m benches.pfd --converge`` as the bench
``pfd_converge`` of ``signoff/pfdconverge/pfdconverge.toml`` through ``signoff sim`` at tt. The figures below are from
the schematic, in the run of RUN_DATE. The deck is the pfd bench's own (refd from pulse_gen and match_delay, FB from
the retime flop, the pump in band 3) with vctrl held at VCTRL_LO, VCTRL_V V at tt. A secant at the converged setting
put the zero-charge skew at ZERO_SKEW ps. Each setting then runs one transient of ten lead cycles and three points,
the zero-charge skew and 10 ps either side, each a settling cycle and two read cycles. A setting's zero-charge skew is
where the line through its three points crosses zero. Every one of the 20 settings was run.

The minutes are those of one ngspice run on a machine shared with other runs, so they follow its load. The cost that
the pick compares is the run's number of time points, and at equal points the looser reltol, which takes fewer Newton
iterations. The last two columns give the largest change of the three charges and the change of the zero-charge skew
at the next finer step cap and at the next finer reltol. The run writes the same table to ``grid.csv`` in its folder
and prints the setting it picks.

TABLE

Reading the grid
----------------

READING
