* ------------------------------------------------------------------------------
* supplies.inc      package feeds of VIN, VREF, VDDL and VSS
* ------------------------------------------------------------------------------
* Each deck defines its own source vvin from vin_source to ground.
* A 30 ohm loss resistor across each inductor damps its resonance with the
* pin capacitance (several GHz), where trapezoidal integration otherwise
* collapses the time step. At 400 MHz it lowers the feed's impedance by
* less than 0.5%.

* ------------------------------------------------------------------------------
* Feeds, 1 nH and 0.2 ohm each
* ------------------------------------------------------------------------------
lvin   vin_source  vin_feed   1n
rlvin  vin_source  vin_feed   30
rvin   vin_feed    vin        0.2

vvref  vref_source 0          1.2
lvref  vref_source vref_feed  1n
rlvref vref_source vref_feed  30
rvref  vref_feed   vref       0.2

vvddl  vddl_source 0          {vdd}
lvddl  vddl_source vddl_feed  1n
rlvddl vddl_source vddl_feed  30
rvddl  vddl_feed   vddl       0.2

lvss   vss         vss_feed   1n
rlvss  vss         vss_feed   30
rvss   vss_feed    0          0.2
