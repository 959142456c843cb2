* ----------------------------------------------------------------------------------------------
* kaus2d_core.spice  Analog core with DVDD-level controls
* ----------------------------------------------------------------------------------------------
.subckt kaus2d_core VIN VINN VCM OUTP OUTN CLKA PD PRE SEN AVDD DVDD VSS
* DVDD complements for the shifters
Xiclk CLKAB CLKA DVDD VSS sg13g2_inv_1
Xipd  PDB_L PD DVDD VSS sg13g2_inv_1
Xipre PREB_L PRE DVDD VSS sg13g2_inv_1
Xisen SENB_L SEN DVDD VSS sg13g2_inv_1
* DVDD to AVDD level shifters (IN and INB, for the weak 1.08 V drive of hv gates)
Xlclk CLKA CLKAB CLKH CLKHB AVDD VSS kaus2d_lsup
Xlpd  PD PDB_L PDH PDHB AVDD VSS kaus2d_lsup
Xlpre PRE PREB_L PREH PREHB AVDD VSS kaus2d_lsup
Xlsen SEN SENB_L SENH SENHB AVDD VSS kaus2d_lsup
* three-phase clocks, all low while SEN is low
Xclk CLKH SENH PH1 PH1B PH1E PH1EB PH2 PH2B AVDD VSS kaus2d_clkgen
* bias, PD forces every gate to its rail
Xbias PDH PDHB VBP VBPC VBNC VCMREF AVDD VSS kaus2d_bias
* OTA, CMFB and switch network
* INN is the summing node gp, fed back from OUTP. The fixed part of the OTA's NMOS sinks is biased at
* VCMREF, the CMFB's reference.
Xota INP INN OUTP OUTN CMC VCMREF VBP VBPC VBNC AVDD VSS kaus2d_ota
Xcmfb OUTP OUTN VCM VCMREF CMC PH1 PH1B PH2 PH2B PREH PREHB AVDD VSS kaus2d_cmfb
Xsw VIN VINN VCM INP INN OUTP OUTN PH1 PH1B PH1E PH1EB PH2 PH2B AVDD VSS kaus2d_swnet
* Estimated wire loads of the phase buses between the blocks, Metal2 beside its complement at about
* 0.1 fF/um: PH1 and PH1B from the generator to the network's pins and on to the CMFB (about
* 200 um), PH2 and PH2B to the network and the CMFB (about 150 um), PH1E and PH1EB to the network
* (about 100 um). The wiring inside the network and the CMFB is in their extractions.
Xw1 PH1 VSS cparasitic C=20f
Xw2 PH1B VSS cparasitic C=20f
Xw3 PH1E VSS cparasitic C=10f
Xw4 PH1EB VSS cparasitic C=10f
Xw5 PH2 VSS cparasitic C=15f
Xw6 PH2B VSS cparasitic C=15f
* Shifter outputs to the generator, the bias and the CMFB (about 120 um each at 0.04 fF/um). CLKHB
* and SENHB go nowhere.
Xw12 CLKH VSS cparasitic C=5f
Xw13 SENH VSS cparasitic C=5f
Xw14 PDH VSS cparasitic C=5f
Xw15 PDHB VSS cparasitic C=5f
Xw16 PREH VSS cparasitic C=5f
Xw17 PREHB VSS cparasitic C=5f
* Estimated wire loads of the bias lines to the OTA and CMFB (about 100 um each).
Xw7 VBP VSS cparasitic C=10f
Xw8 VBPC VSS cparasitic C=10f
Xw9 VBNC VSS cparasitic C=10f
Xw10 VCMREF VSS cparasitic C=10f
Xw11 CMC VSS cparasitic C=10f
* Estimated wire loads between the drawn switch network and its neighbours, outside its extraction:
* the summing nodes from the network's g pins to the OTA's input gates (about 40 um of Metal3 each),
* the outputs from the network to the OTA, the CMFB and the output pins (about 100 um each), and the
* inputs from the pins to the network's edge (about 50 um each).
Xwsn1 INN VSS cparasitic C=2f
Xwsn2 INP VSS cparasitic C=2f
Xwsn3 OUTP VSS cparasitic C=4f
Xwsn4 OUTN VSS cparasitic C=4f
Xwsn5 VIN VSS cparasitic C=2f
Xwsn6 VINN VSS cparasitic C=2f
.ends kaus2d_core
