* amrix
.include amrix_core.spice
.include amrix_seqwrap.spice

.subckt amrix IN1 IN2 PD CLK IBIAS OUTP OUTN VDD VDDH VSS

* wake-up sequencer behind its clock gate
xseq CLK PD IN1 IN2 EN LSET VDD VSS amrix_seqwrap

* inputs, bias and the matched core
xin IN1 IN2 EN NB CMDP CMDN VDD VSS amrix_in
xbias IBIAS PD LSET NB PB VB SETHU SETHD VDD VDDH VSS amrix_bias
xcore CMDP CMDN NB PB VB SETHU SETHD HUPBP HDNP HUPBN HDNN VDD VDDH VSS amrix_core

* pre-drivers
xdrvpp HUPBP GPP VDDH VSS amrix_drvp
xdrvnp HDNP GNP VDDH VSS amrix_drvn
xdrvpn HUPBN GPN VDDH VSS amrix_drvp
xdrvnn HDNN GNN VDDH VSS amrix_drvn

* bridge
xlegp GPP GNP OUTP VDDH VSS amrix_leg
xlegn GPN GNN OUTN VDDH VSS amrix_leg

* wire, input stage to core about 50 um
cwcmdp CMDP VSS 6f
cwcmdn CMDN VSS 6f
cwen EN VSS 8f
* wire, core to pre-drivers about 60 um
cwhupbp HUPBP VSS 8f
cwhdnp HDNP VSS 8f
cwhupbn HUPBN VSS 8f
cwhdnn HDNN VSS 8f
* wire, pre-drivers to bridge gates, wide straps of about 100 um
cwgpp GPP VSS 30f
cwgnp GNP VSS 30f
cwgpn GPN VSS 30f
cwgnn GNN VSS 30f
.ends amrix
