Ring core layout
================

The ring core is drawn in Magic by ``layout/ring_core.tcl``. Every device comes from the sky130 PDK's own generators
(``magic::gencell_makecell`` on the kit's nfet and pfet 01v8 and 01v8_lvt, cap_mim_m3_1 and res_high_po_0p35), each
with the generator's guard ring, and the script wires them with hand-placed rectangles and the kit's via procedures.
``make layout`` runs it and writes ``build/layout/ring_core.gds``; ``make signoff`` builds it first.

.. image:: plots/ring_core_layout.png

Drawn from the built GDS by ``layout/plot_layout.py`` through KLayout (``make layout-plot``).

Floorplan
---------

The block is two device rows around a routing channel, with the band banks below. Over the left 75 µm are the three
ring stages, one in each 25 µm slice, with the stage PMOS above the channel and its NMOS below in the same column. The
null detector and the coupling buffer fill the right part of the same rows. Every transistor of the two rows faces the
channel with its gate and its signal terminals, and ties its guard ring, and its source where that is a supply, to the
rail on the far side.

The channel holds one metal3 track a net, 1.2 µm apart, from top to bottom: ring2, pbias, ring1, tail, ring3, d1, d2,
comp, null, x and cko. Terminals drop onto their tracks on metal2, so a device's gate and drain never share a strap.
The three ring nodes run the full width of the ring and of the detector's input pair, so their wires are the same
length, and they sit two pitches apart because the tracks between them exist only under the detector. Each stage's
gate and drain straps cross the whole channel in the same way, so the three stages are drawn alike.

Each slice carries the bank of its stage's input node. The seven units are a MIM over its NMOS switch, with the plate
dropping to the switch drain between the cap and its bottom-plate contact. Units 0 to 3 form a row above the band
tracks g0 to g6 with their gates facing down, and units 4 to 6 a row below them facing up, so each switch gate has a
short drop onto its own track. The top plates join on a metal4 bar in each row, and one metal4 riser between the first
two columns carries both bars up to the node's track. The MIM spacing to unrelated metal3 (1.34 µm) sets the 6 µm
unit pitch and the gap between the caps and the band tracks.

The injector sits in the first slice next to stage 1, with its source on ring1 and its drain on ring2. The detector's
input pair comes first in the right part, next to the ring, and the ring2 gate strap runs on to the ring1 track, so
both input gates carry the same metal and cross the same tracks. The detector's tail is eight PMOS of w=10 in parallel,
which the LVS merges into the schematic's one device of w=80. Inverter pairs (the gain inverter, the output inverter
and the buffer) share a column, so their gate and drain straps are one piece each. The coupling cap lies under the
input pair, and its two plates rise on metal4 to ring3 and x. The four feedback resistor segments lie across under the
detector and join at alternate ends on metal1. Their x end joins the cap's bottom plate on metal3, and their cko end
rises on metal3 to the lowest track.

Every NMOS and resistor has its own substrate guard ring and every PMOS its own n-well ring. The NMOS rings tie to vss
on the far side, and the stage PMOS wells tie to vring while the detector and buffer PMOS wells tie to vdd. There is one
ground, vss, and every substrate tap is on it. Rails are metal2: vring (2.5 µm wide) over the stages, vdd over the
detector, vss under the NMOS row and a second vss rail under the lower bank row, joined at the left edge.

Ports
-----

Every port is labelled on metal in the top cell with the schematic's name.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - vdd
     - metal2
     - rail over the detector and buffer
   * - vss
     - metal2
     - rail under the NMOS row
   * - vring
     - metal2
     - rail over the stages
   * - inj
     - metal2
     - injector gate pad, first slice
   * - g0 to g6
     - metal3
     - left ends of the band tracks
   * - vbn
     - metal2
     - bias sink gate pad, under the channel
   * - null
     - metal3
     - right end of the null track
   * - cko
     - metal3
     - right end of the cko track

Verification
------------

The drawn block's schematic must lose its estimated wire loads before LVS can match it, because LVS refuses ideal
capacitors. This tree keeps them, since the main configuration still simulates the ring core's schematic (see below),
so ``signoff run signoff/ring_core.toml`` fails LVS on them and the item is on the pending list. The LVS figure below
comes from a working copy whose ring core files had the ``Cw`` lines taken out, on the layout of commit af50345. The
other figures come from this tree (``signoff run signoff/ring_core.toml``), so they are of the extracted layout.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation (antennas and density not run)
   * - LVS, wire estimates taken out of the schematic
     - 69 devices and 14 ports match
   * - LVS, this tree
     - fails on the schematic's 32 estimated wire loads (pending)
   * - Area
     - 10,401 µm² (143.9 µm by 72.3 µm)
   * - Wiring capacitance, whole block
     - 394.5 fF
   * - Wiring capacitance of ring1, ring2, ring3
     - 41.6, 41.5 and 44.7 fF

Of each ring node's wiring, 16 to 20 fF is to vss and 2.2 to 7.0 fF to each other ring node (ring1 to ring2 is the
largest, because ring1's track lies between the other two). The schematic's estimate was 4 fF a node, so the drawn
core runs slower than the schematic. On the core bench the extracted core gives a fastest band of 1191.3 MHz at tt,
851.2 MHz at ss_hot and 1670.2 MHz at ff_cold (``signoff run signoff/ring_core.toml``), against 1577.1, 1118.3 and
2216.6 MHz for the schematic.

A planted layout fault (a patch that widens the band 6 top-plate stubs over their bottom-plate contacts) was caught
by LVS in the working copy without the wire estimates. It is not a fault entry of this tree, because LVS here already
fails on the estimates and could not show the catch.

Ring bench on the extracted core
--------------------------------

The runs in this section gave ``ring_core`` its layout in a working copy of ``signoff/omega.toml`` (with the wire
estimates out of its schematic), so that every bench that holds the ring core simulated its extracted netlist and the
other blocks stayed schematics. This tree's main configuration does not take the layout yet, because on the extracted
core the REF path no longer copies the ring, and at ss the null detector's own drawn wiring slows it until it stops
clocking the divider near the top of the range, so FB is lost (design failures, ring_core layout). The ring bench at tt (``signoff sim signoff/omega.toml ring
--corner tt``, 24.4 minutes on one core) gives the bands below, with VCTRL_LO at 0.809 V and VCTRL_HI at 1.351 V.

.. list-table::
   :header-rows: 1

   * - Band
     - At VCTRL_LO (MHz)
     - Midway (MHz)
     - At VCTRL_HI (MHz)
     - Kvco at VCTRL_LO (MHz/V)
     - Kvco at VCTRL_HI (MHz/V)
     - Tuning ratio
   * - 0
     - 358.64
     - 767.34
     - 1194.28
     - 1474.5
     - 1609.0
     - 3.330
   * - 1
     - 338.11
     - 725.77
     - 1132.79
     - 1394.8
     - 1537.6
     - 3.350
   * - 2
     - 317.70
     - 684.21
     - 1071.13
     - 1314.8
     - 1465.4
     - 3.372
   * - 3
     - 298.27
     - 644.33
     - 1011.33
     - 1238.3
     - 1392.9
     - 3.391
   * - 4
     - 280.42
     - 607.44
     - 955.52
     - 1167.8
     - 1323.3
     - 3.407
   * - 5
     - 262.81
     - 570.92
     - 900.03
     - 1098.2
     - 1253.2
     - 3.425
   * - 6
     - 246.12
     - 536.08
     - 846.71
     - 1031.8
     - 1184.3
     - 3.440
   * - 7
     - 230.92
     - 504.17
     - 797.60
     - 971.1
     - 1120.0
     - 3.454

Against the schematic at tt (the README's ring rows), the slowest band at VCTRL_LO falls from 285.0 to 230.92 MHz,
the fastest band at VCTRL_HI from 1582.7 to 1194.28 MHz, and the least overlap of adjacent bands rises from 194.0 to
215.86%, so range_low, range_high and band_overlap hold at tt. The tuning ratios are 3.330 to 3.454 (3.372 at most on
the schematic at tt), and band_tuning_ratio_high stays missed. The settle error stays at 2.990 mV, the regulator's
offset.

The same bench at ss_hot (``--corner ss_hot``, VCTRL_LO 0.771 V and VCTRL_HI 1.283 V) gives the corner that bounds the
range. The fastest band reaches 853.70 MHz against 1123.1 MHz on the schematic, so range_high still holds with 6.7%
to spare. The slowest band is 174.18 MHz (210.4 on the schematic), the least overlap 181.91%, the tuning ratios 2.996
to 3.111 and the settle error 3.879 mV. At ff_cold (VCTRL_LO 0.851 V and VCTRL_HI 1.421 V) the slowest band is
343.85 MHz against 432.5 MHz on the schematic, the fastest 1674.28 MHz (2223.7), the least overlap 217.91%, the tuning
ratios 3.324 to 3.437 and the settle error 2.562 mV. At every corner the bands keep their order and overlap, and each
one runs about a quarter slower than on the schematic.
