* model: the TIA's bench circuit, shared by the transistor and model decks

* Supply, the 10 uA bias reference and the 0.5 V vcm reference
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
vcmr vcm 0 0.5

* Source: 1 kOhm differential to a 0.5 V bench node, with the two tones (fa, fb) and an AC stimulus
vsrc src 0 0.5
rsp inp src 500
rsn inn src 500
iac inn inp dc 0 ac 0
ia inn inp dc 0 sin(0 {amp} {fa} 0 0 0)
ib inn inp dc 0 sin(0 {amp} {fb} 0 0 0)

* Next stage: 10 kOhm to 0.5 V and 1 pF a side
vnx nx 0 0.5
rlp outp nx 10k
rln outn nx 10k
clp outp 0 1p
cln outn 0 1p

* Logic pins through 50 Ohm: DAC at mid code, comparator held off, clock low
vhi hi 0 {vdd}
vlo lo 0 0
rd5 d5 hi 50
rd4 d4 lo 50
rd3 d3 lo 50
rd2 d2 lo 50
rd1 d1 lo 50
rd0 d0 lo 50
ren cmp_en lo 50
rck clk lo 50
ccmp cmp 0 5f

xtia vdd vss ibias vcm inp inn oap oan outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp tia_under_test

* Loop probes between the OTA outputs and the TIA outputs (0 V and 0 A at DC)
vprbp outp oap dc 0 ac 0
vprbn outn oan dc 0 ac 0
iprbp 0 oap dc 0 ac 0
iprbn 0 oan dc 0 ac 0

