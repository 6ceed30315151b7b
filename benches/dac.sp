* dac: offset_dac with the bias cell, codes 0 to 63

* Supplies and bias
* The DAC has a supply source of its own, so that its current is read alone.
vdd   vdd  0 {vdd}
vdda  vdda 0 {vdd}
ibias vdd  ibias 10u
xbias vdd 0 ibias nb pb ndac pdac ncmp bias
* Comparator leg, a diode as in offset_comp with en high
xcmpd ncmp ncmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xdac vdda 0 vgp vgn d5 d4 d3 d2 d1 d0 ndac pdac offset_dac

* Loads, Rf's device to 0.5 V
* A current into vgp lifts V(vgp) here and lowers V(outp) in the TIA, so the output offset that
* the DAC makes is V(vgn) - V(vgp).
xrp vgp sp 0 sky130_fd_pr__res_high_po w=1.41 l=7.5
xrn vgn sn 0 sky130_fd_pr__res_high_po w=1.41 l=7.5
vsp sp vcm 0
vsn sn vcm 0
vcm vcm 0 0.5

* Binary count, code n from n to n+1 us
.param tb=1u tr=1n
vd0 s0 0 pulse(0 {vdd} {1*tb} {tr} {tr} {1*tb-tr} {2*tb})
vd1 s1 0 pulse(0 {vdd} {2*tb} {tr} {tr} {2*tb-tr} {4*tb})
vd2 s2 0 pulse(0 {vdd} {4*tb} {tr} {tr} {4*tb-tr} {8*tb})
vd3 s3 0 pulse(0 {vdd} {8*tb} {tr} {tr} {8*tb-tr} {16*tb})
vd4 s4 0 pulse(0 {vdd} {16*tb} {tr} {tr} {16*tb-tr} {32*tb})
vd5 s5 0 pulse(0 {vdd} {32*tb} {tr} {tr} {32*tb-tr} {64*tb})
rd0 s0 d0 50
rd1 s1 d1 50
rd2 s2 d2 50
rd3 s3 d3 50
rd4 s4 d4 50
rd5 s5 d5 50

.control
set num_threads=1
save v(vgp) v(vgn) i(vsp) i(vsn) i(vdda)
tran 2n 64u 0 2n
* Resample on a 2 ns grid
* Code n is read 20 ns before its step, at index (n + 1) us / 2 ns - 10.
linearize v(vgp) v(vgn) i(vsp) i(vsn) i(vdda)
if length(time) < 32000
  echo "ERROR: dac transient is short"
  quit 1
end

* Write the codes table
let vodw = v(vgn) - v(vgp)
let ivp = i(vsp)
let ivn = i(vsn)
let idd = -i(vdda)
echo "# code vod_V ivgp_A ivgn_A" > dac_codes.txt
let n = 0
let idsum = 0
while n < 64
  let k = (n + 1) * 500 - 10
  let v_od = vodw[k]
  let i_p = ivp[k]
  let i_n = ivn[k]
  echo "$&n $&v_od $&i_p $&i_n" >> dac_codes.txt
  let idsum = idsum + idd[k]
  let n = n + 1
end

* Print figures
let idac_ua = idsum / 64 * 1e6
let vgp_mid_v = v(vgp)[16490]
let vgn_mid_v = v(vgn)[16490]
print idac_ua vgp_mid_v vgn_mid_v
.endc
.end
