Design failures
===============

Each entry is a design attempt that failed, with its cause and the fix that went in. Figures come from schematic runs.

bias
----

- The start-up pull-up at w=0.42 l=20 stopped ngspice at ss with a fatal BSIM error (negative Pclm in that model bin).
  It is now w=1.2 l=20.

regulator
---------

- ngspice chooses the model bin from the total width, so a pass device over 1010 µm fails even with nf above 1. It is
  drawn as two 1000 µm devices.
- The first netlist had positive feedback, because the PMOS level shift inverts the OTA output. The OTA inputs were swapped.
- With the compensation zero near 21 MHz, the phase margin was 15 to 36°, and 0.3° at 0.2 mA of load. The zero moved
  to about 2 MHz, the decoupling grew to 288 pF and a fixed 100 µA sink was added on vring.
- DC rejection at 0.3 V of headroom was only 34 dB, because the OTA input pair fell into triode behind a 0.77 V mirror
  and a narrow level-shift PMOS. Widening both gave 46.6 dB at ss.
- An 8:1 NMOS mirror slowed the sink node and cut the phase margin to 29°, so the mirror stays at 5:1.

window_comp
-----------

- The first hysteresis was 20 mV. Halving the hysteresis current brought it to about 10 mV.

coupling buffer and ck_driver
-----------------------------

- A 150 kΩ feedback resistor put the high-pass corner at 81 MHz at tt, too close to 100 MHz at the low resistor corner.
  It is now 200 kΩ.
- CK_B sat 1.2 to 2.4% below CK, because the first input inverter (PMOS 3.5 µm) left its own node at 49.1 to 49.6% duty.
  The input inverter ratio was trimmed. The mismatch sigma was then 0.6 to 0.8%, mostly from the stage that splits the
  true and complement paths, and making the front stages 1.5 times wider brought it to about 0.4%.

Benches and measurements
------------------------

- The buffer bench first measured past the end of its run, and a measurement loop printed stale values after a failed
  measure, because ngspice keeps a failed measure's old value. Each measure now starts from -1, and the start time follows
  the frequency.
- The buffer bench's first source inverters were too weak, so the ring-like node reached only 0.97 of its rail with
  263 ps edges. They were widened and balanced for 50% duty at that node.
- Rectangle-rule integration of the pump charge at the cycle boundaries went unseen, because a linear test ramp made the
  two boundary errors cancel. The integral is now trapezoidal at the boundaries, and a coarse, curved test current catches
  the old rule.
- The window comparator's threshold sweep first ran with the ring in the deck. Every DC point then solved the ring's
  metastable operating point and the sweep took almost four minutes. The threshold sweep now holds only the bias and the
  comparator.
