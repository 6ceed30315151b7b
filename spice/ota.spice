* ota: three-stage OTA, no Miller capacitor

* Stages after "Analysis and Design of Highly Linear Base-Band Filters for SAW-Less FDD
* Receivers" (doctoral thesis, Pavia, 2019), section 2.3.1, eq. 2.6-2.9
.subckt ota vdd vss inp inn outp outn cmc nb pb
xs1 vdd vss inp inn o1p o1n pb ota_s1
xs2 vdd vss o1p o1n o2p o2n ota_s2
xs3 vdd vss o2p o2n o1p o1n outp outn cmc nb ota_s3
.ends ota
