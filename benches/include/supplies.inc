* ------------------------------------------------------------------------------
* supplies.inc      package feeds of VIN, VREF, VDDL and VSS
* ------------------------------------------------------------------------------
* Each deck defines its own source vvin from vin_source to ground.

* ------------------------------------------------------------------------------
* Feeds, 1 nH and 0.2 ohm each
* ------------------------------------------------------------------------------
lvin   vin_source  vin_feed   1n
rvin   vin_feed    vin        0.2

vvref  vref_source 0          1.2
lvref  vref_source vref_feed  1n
rvref  vref_feed   vref       0.2

vvddl  vddl_source 0          {vdd}
lvddl  vddl_source vddl_feed  1n
rvddl  vddl_feed   vddl       0.2

lvss   vss         vss_feed   1n
rvss   vss_feed    0          0.2
