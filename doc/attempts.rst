Attempts on unmet rows
======================

Each attempt names what changed and the figures of the pa bench at tt that followed, from
schematic simulation. "Ideal bias" runs replaced the bias mirror by ideal VTAIL and VBASE
sources in a scratch copy of the top level while the mirror was reworked; every other run uses
the project's circuits as committed at the time.

Peak Vce (vce_peak, at most 1.6 V)
----------------------------------

In steady full-code operation the cells reach 1.31 V to 1.33 V. Every peak above about 1.45 V
falls within 0.4 ns of a code step: on the step from m = 5/16 to full code, way 1 switches first
and reaches 1.49 V differential before the peaking ways build up, and on the step from full code
to zero the way that switches off last overshoots while the combiner's stored energy rings down.

.. list-table::
   :header-rows: 1
   :widths: 8 44 12 12 24

   * - Attempt
     - Change
     - vce_peak_v
     - pout (dBm)
     - Note
   * - 1
     - Base-tank and primary half-windings coupled at 0.75 instead of 0.3 (ideal bias)
     - 1.65
     - 10.72
     - removes the common-mode oscillation
   * - 2
     - Primary half-windings coupled at 0.9, which cuts the 2 f0 common mode on the collectors
       from 0.16 V to 0.04 V (ideal bias)
     - 1.64
     - 12.29
     - steady Vce 1.31 V
   * - 3
     - Attempt 2 with the reworked bias mirror, skew budget 50 ps
     - 1.71
     - 12.38
     - the bench's present state
   * - 4
     - Attempt 3 with a 20 ps skew budget
     - 1.65
     - 12.38
     -
   * - 5
     - Attempt 2 with no skew at all (ideal bias)
     - 1.57
     - 12.30
     - no routed logic can promise this
   * - 6
     - Attempt 2 with way 1 on last and off first (ideal bias)
     - 1.79
     - 12.29
     - the rising step is clean (1.32 V), the falling step worse
   * - 7
     - Code drivers four and eight times weaker, for edges near 200 ps and 400 ps
     - none
     - 12.44
     - the step to zero stopped with a time step too small in an npn of way 1
   * - 8
     - A smaller test-mode termination (28 um switch, 20 ohm) to cut its off-state loading
       (ideal bias)
     - 1.65
     - 12.43
     - fails its own purpose: way 1 swings 1.44 V with RFOUT open

The row stays pending at 1.71 V. The next things to try are a sequencer that slews large code
changes over a few steps, and ordering the falling edge so that the peaking ways leave first
while the rising edge brings them in first.
