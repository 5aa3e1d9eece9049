* amrix_core
.subckt amrix_core CMDP CMDN NB PB VB SETHU SETHD HUPBP HDNP HUPBN HDNN VDD VDDH VSS

* non-overlap, one per leg
xnovp CMDP NB PB DNP UPBP VDD VSS amrix_nov
xnovn CMDN NB PB DNN UPBN VDD VSS amrix_nov

* shifters in one row, pull-up shifters preset by SETHU and pull-down shifters by SETHD
xlsup UPBP VB SETHU HUPBP VDD VDDH VSS amrix_ls
xlsdp DNP VB SETHD HDNP VDD VDDH VSS amrix_ls
xlsdn DNN VB SETHD HDNN VDD VDDH VSS amrix_ls
xlsun UPBN VB SETHU HUPBN VDD VDDH VSS amrix_ls

.ends amrix_core
