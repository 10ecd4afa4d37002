Random jitter estimate
======================

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random jitter of CK is an
estimate from the schematic. We take the ring's impulse sensitivity function (ISF) from a transient with small charge
kicks, the noise of every device from .noise at fixed bias points, and combine them with the injection and the tracking
loop in Python. The jitter bench (``python3 -m benches.jitter``, or ``estimate(folder)`` in ``benches/jitter.py``)
does all of it at one corner in about three and a half minutes on one core.

How the estimate is made
------------------------

Operating point
  The ring core runs alone on a bench rail (1 Ω and 300 pF, about the regulator's own decoupling), loaded by the CK
  driver and the null detector's next stage. All eight bands run at the middle of the window comparator's thresholds,
  the band nearest 800 MHz is kept, and a secant on the rail brings the ring to 800 MHz within 0.1%. The last two
  secant points give df/dvring and the ring's incremental load on the regulator.

ISF
  Two transients at 200 steps a cycle run from the same start, one of them with 25 charge kicks into each ring node
  (2 fC triangles 20 ps wide, from bench current sources, four cycles apart and spread evenly over the cycle). The
  extra delay of the ring's edges across each kick, read on the last edge of every node before the next kick, gives
  the phase shift per coulomb at the kick's phase.

Device noise
  At 24 instants of one cycle of the unkicked run the three ring nodes are held at their voltages by bench sources,
  and the current in each source is read through a CCVS. One .noise run per node and instant prints every device's
  spectrum, with its flicker part apart. Each device's white density and flicker density at 1 Hz (read at 1 MHz)
  then go through its node's ISF, interpolated to the same phases. The white part is weighted by the cycle mean of
  the squared ISF times the density, the flicker part by the square of the cycle mean of the ISF times the noise
  amplitude. NMOS and PMOS devices are summed apart. The coupling buffer's resistors reach ring3 through its
  coupling capacitor and are kept as a third part, which stays below -190 dBc/Hz.

Regulator
  The regulator and the bias run with the ring replaced by its incremental resistance and offset at the operating
  point. A DC sweep finds the vctrl that gives the operating vring, and .noise gives the noise on vring from the
  regulator and bias devices. The rail sets the ring's frequency directly (Saxena, Lecture 41: Large-Swing Ring
  Oscillator, Part III, at 00:15), so this noise times df/dvring is a frequency noise.

Pump and filter
  The pump runs with UP and DN both on and vctrl held at its operating value, and .noise gives its current noise,
  including the bias. UP alone gives Icp. In lock both sources reach vctrl only during the PFD overlap, which we take
  at the pfd_overlap row's upper limit of 400 ps. White noise is then scaled by the duty (0.04 at 100 MHz) and flicker
  by its square. The loop filter runs alone for its impedance Z and the noise of its resistor on vctrl.

Lock
  Injection pins the ring's phase, so a free-running frequency error df only moves the locked phase by
  2π·df / (s + 2π·f_L), with f_L = β·fref/π = 12.7 MHz for β = 0.4. The tracking loop's gain is therefore
  G = Icp·Kvco·Z / (N·(s + 2π·f_L)), not the usual Icp·Kvco·Z / (N·s). Every part, ring, regulator and pump, reaches
  CK through the injection's high-pass at f_L and then through 1 / \|1 + G\|².

Jitter
  L(f) of each part is integrated from 10 kHz to 50 MHz, and the rms jitter at 800 MHz is
  sqrt(2·∫L df) / (2π·800 MHz). The parts add in power.

Assumptions
-----------

- Each noise source is white or 1/f at the bias point of its phase. The flicker slope is read at 1 MHz, near the
  middle of the band that counts after the injection's high-pass.
- The kicks are small enough to be linear. A kick moves the ring by 3.6 ps at most, 0.3% of a period.
- A device between two ring nodes (the injector, held off) is counted at each node as if its two currents were
  independent.
- The ring's ISF is that of the free-running ring. The injection pulse itself, the REF source, the pulse generator
  and the CK driver add no noise in this estimate, although the architecture's budget (omega-inject-clock
  architecture, Budgets) gives the pulse generator 1 ps and the buffer 0.5 ps.
- Bias noise is counted twice, once in the regulator and once in the pump, with no correlation between the two.
- The pump overlap is the row's limit, not a measured value, so the pump part is high rather than low.

Results
-------

The figures below come from one run of the jitter bench at tt (27 °C, 1.8 V) on 2026-12-22, through ``signoff sim``
on the schematic in ngspice 45. Four variants of the same estimate at tt moved the ring's part by under 1%. It was
0.589 ps with 1 fC kicks, 0.586 ps with 400 steps a cycle and 48 bias points, 0.585 ps with six cycles between kicks
and 0.587 ps with the flicker read at 100 kHz.

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Figure
     - tt
     - Architecture
   * - Random jitter, 10 kHz to 50 MHz (ps rms)
     - 2.22
     - 4.1 in all, 8 by the specification (6 stretch)
   * - Ring devices (ps rms)
     - 0.59
     - 2
   * - Regulator and bias (ps rms)
     - 1.91
     - 3
   * - Pump, bias and filter (ps rms)
     - 0.97
     - 1.5
   * - Band, vring, vctrl
     - 3, 1.064 V, 1.062 V
     -
   * - Kvco (MHz/V), Icp (µA)
     - 1673, 7.23
     -
   * - Tracking loop crossing with injection on
     - 63 kHz
     - 1 to 2 MHz (loop_filter)

The regulator sets the total. Below the injection's corner its part follows the regulator's output noise, which is
nearly flat from 100 kHz up to the regulator's own peaking near 5 MHz. Above 12.7 MHz it falls as 1/f² and faster
where the decoupling shunts the regulator. The ring's free-running noise is -102 dBc/Hz at 1 MHz, and the injection
takes it 23 dB lower there. The pump and filter dominate below 100 kHz.

Note that the tracking loop crosses over near 63 kHz rather than at the 1 to 2 MHz that the filter was sized for,
because below 12.7 MHz the injection turns the ring from an integrator of frequency into a plain gain of 1/f_L. The loop
then suppresses noise only at the lowest offsets, and the injection does nearly all the work.

.. image:: phase_noise_tt.png

``doc/plots/phase_noise.py`` draws the figure from the spectra that the bench writes to
``build/jitter/phase_noise.csv`` (``pip install -e .[plot]`` first).
