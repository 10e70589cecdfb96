* a cell without its .ends
.subckt capsense_amp VDD VSS
X0 tail vbn VSS VSS sg13_lv_nmos w=2.4u l=2u
