Well junction diode gave the well a false current
=================================================

The kit's p-well to deep n-well diode in the array has a series resistance of 900e-12 Ohm over
its area factor, about 7e-13 Ohm at the array's 1330 um2. Across so small a resistance each
rounding of the well's voltage becomes microamperes. In the power bench at tt the well sat
7.7 mV above VPWB and the bias source took back a false 60 uA, which lowered the bench's power
from 0.2829 to 0.2654 mW. At fs_hot the margins bench drew a false 8 uA into VPW, and its
Newton iterations cycled.

The one-diode decks (``benches/blocks/well_junction_ff_hot_tb.sp`` and ``..._ss_cold_tb.sp``,
run by ``make blocks``) show the cause. They drive the kit's diode through the well's swing
from 0 to 0.3 V and read its current at both ends: at ss_cold the anode carries 122 uA while
the deep n-well, whose side has no such resistance, sees 1.3 pA.

Fix: the junction is carried as its capacitance at the middle of the swing
(``netlist/well_junction.spice``), scaled with the corner as the kit scales the junction, for
the supply that the macro runs at. The same decks compare it with the diode, with the charge
read at the deep n-well. The leakage is left out, because 22 pA at ff_hot is about a ten-thousandth
of the macro's standby current of about 0.2 uA. The deep n-well to substrate
diode stays, because it sits between two supplies and loads no free node.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - Diode charge over the rise (fC)
     - Capacitor against diode
     - Diode leakage, well at 0.3 V and 0 V (pA)
   * - ff_hot
     - 1.98 V
     - 87.6
     - -1.3%
     - 22.2, 22.5
   * - ff_hot
     - 1.47 V
     - 95.1
     - -1.9%
     - 21.7, 22.0
   * - ss_cold
     - 1.62 V
     - 137.5
     - +1.7%
     - 1.3, 1.6
   * - ss_cold
     - 1.33 V
     - 144.3
     - +1.9%
     - 1.0, 1.3
