* ==============================================================================
* package.inc    Bond wires, pads and ESD diodes on the RF pins
* ==============================================================================

* ------------------------------------------------------------------------------
* Bond wires from the package pins rf_p and rf_n to the pads
* ------------------------------------------------------------------------------
* 1 mm of 25 um gold wire. Its skin-effect loss at 5.2 GHz is about 0.3 ohm.
lbond_p  rf_p    bond_p  1n
rbond_p  bond_p  pad_p   0.3
lbond_n  rf_n    bond_n  1n
rbond_n  bond_n  pad_n   0.3

* ------------------------------------------------------------------------------
* Pads
* ------------------------------------------------------------------------------
* The kit's bondpad (80 um, Metal3 to TopMetal2) is an empty placeholder, so
* its capacitance is given beside it: 6400 um2 at 12.0 aF/um2 and 320 um at
* 31.4 aF/um, Metal3 to substrate in the kit's nominal extraction rules.
* cparasitic scales it with the corner.
xpad_p   pad_p   bondpad
xpad_n   pad_n   bondpad
xcpad_p  pad_p   0  cparasitic  c=86.8f
xcpad_n  pad_n   0  cparasitic  c=86.8f

* ------------------------------------------------------------------------------
* ESD diodes to the macro's supply and ground
* ------------------------------------------------------------------------------
xesd_vdd_p  vdd  pad_p  0  diodevdd_2kv
xesd_vss_p  vdd  pad_p  0  diodevss_2kv
xesd_vdd_n  vdd  pad_n  0  diodevdd_2kv
xesd_vss_n  vdd  pad_n  0  diodevss_2kv
