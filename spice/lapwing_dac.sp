.subckt lapwing_dac VDDA VSS TOPP TOPN DP3 DP2 DP1 DP0 DN3 DN2 DN1 DN0

* REFERENCE FILTER
* About 650 ohm and 4 pF give a 2.6 ns time constant, so the reference recovers between
* bit cycles while pump and comparator current stays off the bottom plates
XRREF VDDA VREFD VSS rppd w=1u l=2.4u
XCREF1 VREFD VSS cap_cmim w=36u l=36u
XCREF2 VREFD VSS cap_cmim w=36u l=36u

* P SIDE UNITS
* unit 1.26 x 1.26 um (2.6 fF), one instance a unit so that each draws its own mismatch
XCP3A TOPP BP3 cap_cmim w=1.26u l=1.26u
XCP3B TOPP BP3 cap_cmim w=1.26u l=1.26u
XCP3C TOPP BP3 cap_cmim w=1.26u l=1.26u
XCP3D TOPP BP3 cap_cmim w=1.26u l=1.26u
XCP3E TOPP BP3 cap_cmim w=1.26u l=1.26u
XCP3F TOPP BP3 cap_cmim w=1.26u l=1.26u
XCP3G TOPP BP3 cap_cmim w=1.26u l=1.26u
XCP3H TOPP BP3 cap_cmim w=1.26u l=1.26u
XCP2A TOPP BP2 cap_cmim w=1.26u l=1.26u
XCP2B TOPP BP2 cap_cmim w=1.26u l=1.26u
XCP2C TOPP BP2 cap_cmim w=1.26u l=1.26u
XCP2D TOPP BP2 cap_cmim w=1.26u l=1.26u
XCP1A TOPP BP1 cap_cmim w=1.26u l=1.26u
XCP1B TOPP BP1 cap_cmim w=1.26u l=1.26u
XCP0A TOPP BP0 cap_cmim w=1.26u l=1.26u
XCPD TOPP VREFD cap_cmim w=1.26u l=1.26u
* attenuation, with the preamplifier gates and the switch junctions it makes 57.6 units a side
XCPATT TOPP VSS cap_cmim w=4.1u l=4.1u

* N SIDE UNITS
XCN3A TOPN BN3 cap_cmim w=1.26u l=1.26u
XCN3B TOPN BN3 cap_cmim w=1.26u l=1.26u
XCN3C TOPN BN3 cap_cmim w=1.26u l=1.26u
XCN3D TOPN BN3 cap_cmim w=1.26u l=1.26u
XCN3E TOPN BN3 cap_cmim w=1.26u l=1.26u
XCN3F TOPN BN3 cap_cmim w=1.26u l=1.26u
XCN3G TOPN BN3 cap_cmim w=1.26u l=1.26u
XCN3H TOPN BN3 cap_cmim w=1.26u l=1.26u
XCN2A TOPN BN2 cap_cmim w=1.26u l=1.26u
XCN2B TOPN BN2 cap_cmim w=1.26u l=1.26u
XCN2C TOPN BN2 cap_cmim w=1.26u l=1.26u
XCN2D TOPN BN2 cap_cmim w=1.26u l=1.26u
XCN1A TOPN BN1 cap_cmim w=1.26u l=1.26u
XCN1B TOPN BN1 cap_cmim w=1.26u l=1.26u
XCN0A TOPN BN0 cap_cmim w=1.26u l=1.26u
XCND TOPN VREFD cap_cmim w=1.26u l=1.26u
XCNATT TOPN VSS cap_cmim w=4.1u l=4.1u

* BOTTOM-PLATE INVERTERS
* 0.6/1.2 um settles 8 units (21 fF) in about 60 ps at ss, far inside the 1.2 ns budget
XMP3N BP3 DP3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP3P BP3 DP3 VREFD VREFD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMP2N BP2 DP2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2P BP2 DP2 VREFD VREFD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP1N BP1 DP1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1P BP1 DP1 VREFD VREFD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP0N BP0 DP0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP0P BP0 DP0 VREFD VREFD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN3N BN3 DN3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN3P BN3 DN3 VREFD VREFD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN2N BN2 DN2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN2P BN2 DN2 VREFD VREFD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1N BN1 DN1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN1P BN1 DN1 VREFD VREFD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN0N BN0 DN0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN0P BN0 DN0 VREFD VREFD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* WIRE LOADS
* estimates for the top-plate and bottom-plate routing until the array is drawn
CWTP TOPP VSS 4f
CWTN TOPN VSS 4f
CWBP3 BP3 VSS 2f
CWBN3 BN3 VSS 2f

.ends lapwing_dac
