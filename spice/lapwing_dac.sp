.subckt lapwing_dac VDDA VSS TOPP TOPN DP3 DP2 DP1 DP0 DN3 DN2 DN1 DN0

* REFERENCE FILTER
* About 330 ohm and 8 pF give a 2.6 ns time constant, so the reference recovers between
* bit cycles while pump and comparator current stays off the bottom plates
XRREF VDDA VREFD VSS rppd w=2u l=2.4u
XCREF1 VREFD VSS cap_cmim w=51u l=51u
XCREF2 VREFD VSS cap_cmim w=51u l=51u

* P SIDE UNITS
* unit 2.56 x 2.56 um (10.3 fF), one instance a unit so that each draws its own mismatch.
* The unit is four times the minimum so that the preamplifier's gate charge, which moves
* between the two top plates with the pair's current, stays a small part of each plate.
XCP3A TOPP BP3 cap_cmim w=2.56u l=2.56u
XCP3B TOPP BP3 cap_cmim w=2.56u l=2.56u
XCP3C TOPP BP3 cap_cmim w=2.56u l=2.56u
XCP3D TOPP BP3 cap_cmim w=2.56u l=2.56u
XCP3E TOPP BP3 cap_cmim w=2.56u l=2.56u
XCP3F TOPP BP3 cap_cmim w=2.56u l=2.56u
XCP3G TOPP BP3 cap_cmim w=2.56u l=2.56u
XCP3H TOPP BP3 cap_cmim w=2.56u l=2.56u
XCP2A TOPP BP2 cap_cmim w=2.56u l=2.56u
XCP2B TOPP BP2 cap_cmim w=2.56u l=2.56u
XCP2C TOPP BP2 cap_cmim w=2.56u l=2.56u
XCP2D TOPP BP2 cap_cmim w=2.56u l=2.56u
XCP1A TOPP BP1 cap_cmim w=2.56u l=2.56u
XCP1B TOPP BP1 cap_cmim w=2.56u l=2.56u
XCP0A TOPP BP0 cap_cmim w=2.56u l=2.56u
XCPD TOPP VREFD cap_cmim w=2.56u l=2.56u
* attenuation, with the preamplifier gates and the switch junctions it makes 57.6 units a side
XCPATT TOPP VSS cap_cmim w=15.2u l=15.2u

* N SIDE UNITS
XCN3A TOPN BN3 cap_cmim w=2.56u l=2.56u
XCN3B TOPN BN3 cap_cmim w=2.56u l=2.56u
XCN3C TOPN BN3 cap_cmim w=2.56u l=2.56u
XCN3D TOPN BN3 cap_cmim w=2.56u l=2.56u
XCN3E TOPN BN3 cap_cmim w=2.56u l=2.56u
XCN3F TOPN BN3 cap_cmim w=2.56u l=2.56u
XCN3G TOPN BN3 cap_cmim w=2.56u l=2.56u
XCN3H TOPN BN3 cap_cmim w=2.56u l=2.56u
XCN2A TOPN BN2 cap_cmim w=2.56u l=2.56u
XCN2B TOPN BN2 cap_cmim w=2.56u l=2.56u
XCN2C TOPN BN2 cap_cmim w=2.56u l=2.56u
XCN2D TOPN BN2 cap_cmim w=2.56u l=2.56u
XCN1A TOPN BN1 cap_cmim w=2.56u l=2.56u
XCN1B TOPN BN1 cap_cmim w=2.56u l=2.56u
XCN0A TOPN BN0 cap_cmim w=2.56u l=2.56u
XCND TOPN VREFD cap_cmim w=2.56u l=2.56u
XCNATT TOPN VSS cap_cmim w=15.2u l=15.2u

* BOTTOM-PLATE INVERTERS
* 1.2/2.4 um settles the 8 units (82 fF) in about 0.15 ns at ss, inside the 1.2 ns budget
XMP3N BP3 DP3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMP3P BP3 DP3 VREFD VREFD sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMP2N BP2 DP2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2P BP2 DP2 VREFD VREFD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMP1N BP1 DP1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP1P BP1 DP1 VREFD VREFD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMP0N BP0 DP0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP0P BP0 DP0 VREFD VREFD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN3N BN3 DN3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN3P BN3 DN3 VREFD VREFD sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMN2N BN2 DN2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN2P BN2 DN2 VREFD VREFD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN1N BN1 DN1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1P BN1 DN1 VREFD VREFD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN0N BN0 DN0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN0P BN0 DN0 VREFD VREFD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* WIRE LOADS
* estimates for the top-plate and bottom-plate routing until the array is drawn
CWTP TOPP VSS 4f
CWTN TOPN VSS 4f
CWBP3 BP3 VSS 2f
CWBN3 BN3 VSS 2f

.ends lapwing_dac
