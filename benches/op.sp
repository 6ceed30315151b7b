* op: operating point of the OTA and the CMFB amplifier in the TIA

.include $ROOT/spice/stitia.spice

* Supply and references
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
vcmr vcm 0 0.5

* Source, next stage and logic pins, as in every testbench
vsrc src 0 0.5
rsp inp src 500
rsn inn src 500
vnx nx 0 0.5
rlp outp nx 10k
rln outn nx 10k
clp outp 0 1p
cln outn 0 1p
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

xtia vdd vss ibias vcm inp inn outp outn clk cmp_en d5 d4 d3 d2 d1 d0 cmp stitia

.control
set num_threads=1
op

* Device currents (uA)
* Devices are read by their schematic paths, so the testbench runs with --schematic.
let s1_tail_ua = abs(@m.xtia.x1.xota.xs1.xmt.msky130_fd_pr__pfet_01v8[id]) * 1e6
let s1_inp_ua = abs(@m.xtia.x1.xota.xs1.xm1.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let s1_inn_ua = abs(@m.xtia.x1.xota.xs1.xm2.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let s1_loadp_ua = abs(@m.xtia.x1.xota.xs1.xm3.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let s1_loadn_ua = abs(@m.xtia.x1.xota.xs1.xm4.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let s2_csp_ua = abs(@m.xtia.x1.xota.xs2.xm5.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let s2_csn_ua = abs(@m.xtia.x1.xota.xs2.xm6.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let s2_loadp_ua = abs(@m.xtia.x1.xota.xs2.xm7.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let s2_loadn_ua = abs(@m.xtia.x1.xota.xs2.xm8.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let s3_mainp_ua = abs(@m.xtia.x1.xota.xs3.xm9.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let s3_mainn_ua = abs(@m.xtia.x1.xota.xs3.xm10.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let s3_sinkp_ua = abs(@m.xtia.x1.xota.xs3.xm11.msky130_fd_pr__nfet_01v8[id]) * 1e6
let s3_sinkn_ua = abs(@m.xtia.x1.xota.xs3.xm12.msky130_fd_pr__nfet_01v8[id]) * 1e6
let s3_cmcp_ua = abs(@m.xtia.x1.xota.xs3.xm13.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let s3_cmcn_ua = abs(@m.xtia.x1.xota.xs3.xm14.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let s3_ffp_ua = abs(@m.xtia.x1.xota.xs3.xm15.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let s3_ffn_ua = abs(@m.xtia.x1.xota.xs3.xm16.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let dda_ref_ua = abs(@m.xtia.x1.xdda.xmpr.msky130_fd_pr__pfet_01v8[id]) * 1e6
let dda_taila_ua = abs(@m.xtia.x1.xdda.xmta.msky130_fd_pr__pfet_01v8[id]) * 1e6
let dda_tailb_ua = abs(@m.xtia.x1.xdda.xmtb.msky130_fd_pr__pfet_01v8[id]) * 1e6
let dda_a1_ua = abs(@m.xtia.x1.xdda.xma1.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let dda_a2_ua = abs(@m.xtia.x1.xdda.xma2.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let dda_b1_ua = abs(@m.xtia.x1.xdda.xmb1.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let dda_b2_ua = abs(@m.xtia.x1.xdda.xmb2.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let ota_ua = s1_tail_ua + s2_loadp_ua + s2_loadn_ua + s3_mainp_ua + s3_mainn_ua
let dda_ua = dda_ref_ua + dda_taila_ua + dda_tailb_ua
let supply_ua = abs(i(vdd)) * 1e6
print s1_tail_ua s1_inp_ua s1_inn_ua s1_loadp_ua s1_loadn_ua s2_csp_ua s2_csn_ua s2_loadp_ua
print s2_loadn_ua s3_mainp_ua s3_mainn_ua s3_sinkp_ua s3_sinkn_ua s3_cmcp_ua s3_cmcn_ua
print s3_ffp_ua s3_ffn_ua
print dda_ref_ua dda_taila_ua dda_tailb_ua dda_ua ota_ua supply_ua

* Node levels (V)
let o1_cm_v = (v(xtia.x1.xota.o1p) + v(xtia.x1.xota.o1n)) / 2
let o1_dm_mv = (v(xtia.x1.xota.o1p) - v(xtia.x1.xota.o1n)) * 1e3
let o2_cm_v = (v(xtia.x1.xota.o2p) + v(xtia.x1.xota.o2n)) / 2
let out_cm_v = (v(outp) + v(outn)) / 2
let out_dm_mv = (v(outp) - v(outn)) * 1e3
let in_cm_v = (v(inp) + v(inn)) / 2
let cmc_v = v(xtia.x1.cmc)
let s1_tail_node_v = v(xtia.x1.xota.xs1.cs)
print o1_cm_v o1_dm_mv o2_cm_v out_cm_v out_dm_mv in_cm_v cmc_v s1_tail_node_v

* Saturation margins, |vds| - |vdsat| (mV)
let m_s1_tail_mv = (abs(@m.xtia.x1.xota.xs1.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtia.x1.xota.xs1.xmt.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let m_s1_inp_mv = (abs(@m.xtia.x1.xota.xs1.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtia.x1.xota.xs1.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
let m_s1_inn_mv = (abs(@m.xtia.x1.xota.xs1.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtia.x1.xota.xs1.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
let m_s1_loadp_mv = (abs(@m.xtia.x1.xota.xs1.xm3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xtia.x1.xota.xs1.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
let m_s1_loadn_mv = (abs(@m.xtia.x1.xota.xs1.xm4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xtia.x1.xota.xs1.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
let m_s2_csp_mv = (abs(@m.xtia.x1.xota.xs2.xm5.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xtia.x1.xota.xs2.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
let m_s2_csn_mv = (abs(@m.xtia.x1.xota.xs2.xm6.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xtia.x1.xota.xs2.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
let m_s2_loadp_mv = (abs(@m.xtia.x1.xota.xs2.xm7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtia.x1.xota.xs2.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
let m_s2_loadn_mv = (abs(@m.xtia.x1.xota.xs2.xm8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtia.x1.xota.xs2.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
let m_s3_mainp_mv = (abs(@m.xtia.x1.xota.xs3.xm9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtia.x1.xota.xs3.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
let m_s3_mainn_mv = (abs(@m.xtia.x1.xota.xs3.xm10.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtia.x1.xota.xs3.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
let m_s3_sinkp_mv = (abs(@m.xtia.x1.xota.xs3.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xtia.x1.xota.xs3.xm11.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_s3_sinkn_mv = (abs(@m.xtia.x1.xota.xs3.xm12.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xtia.x1.xota.xs3.xm12.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let m_s3_cmcp_mv = (abs(@m.xtia.x1.xota.xs3.xm13.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xtia.x1.xota.xs3.xm13.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
let m_s3_cmcn_mv = (abs(@m.xtia.x1.xota.xs3.xm14.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xtia.x1.xota.xs3.xm14.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
let m_s3_ffp_mv = (abs(@m.xtia.x1.xota.xs3.xm15.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xtia.x1.xota.xs3.xm15.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
let m_s3_ffn_mv = (abs(@m.xtia.x1.xota.xs3.xm16.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xtia.x1.xota.xs3.xm16.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
let m_dda_ref_mv = (abs(@m.xtia.x1.xdda.xmpr.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtia.x1.xdda.xmpr.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let m_dda_taila_mv = (abs(@m.xtia.x1.xdda.xmta.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtia.x1.xdda.xmta.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let m_dda_tailb_mv = (abs(@m.xtia.x1.xdda.xmtb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtia.x1.xdda.xmtb.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let m_dda_a1_mv = (abs(@m.xtia.x1.xdda.xma1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtia.x1.xdda.xma1.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
let m_dda_a2_mv = (abs(@m.xtia.x1.xdda.xma2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtia.x1.xdda.xma2.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
let m_dda_b1_mv = (abs(@m.xtia.x1.xdda.xmb1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtia.x1.xdda.xmb1.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
let m_dda_b2_mv = (abs(@m.xtia.x1.xdda.xmb2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtia.x1.xdda.xmb2.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3

* Find the smallest margin
let sat_margin_min_mv = 1e9
let sat_margin_min_idx = 0
let margins = vector(24)
let margins[0] = m_s1_tail_mv
let margins[1] = m_s1_inp_mv
let margins[2] = m_s1_inn_mv
let margins[3] = m_s1_loadp_mv
let margins[4] = m_s1_loadn_mv
let margins[5] = m_s2_csp_mv
let margins[6] = m_s2_csn_mv
let margins[7] = m_s2_loadp_mv
let margins[8] = m_s2_loadn_mv
let margins[9] = m_s3_mainp_mv
let margins[10] = m_s3_mainn_mv
let margins[11] = m_s3_sinkp_mv
let margins[12] = m_s3_sinkn_mv
let margins[13] = m_s3_cmcp_mv
let margins[14] = m_s3_cmcn_mv
let margins[15] = m_s3_ffp_mv
let margins[16] = m_s3_ffn_mv
let margins[17] = m_dda_ref_mv
let margins[18] = m_dda_taila_mv
let margins[19] = m_dda_tailb_mv
let margins[20] = m_dda_a1_mv
let margins[21] = m_dda_a2_mv
let margins[22] = m_dda_b1_mv
let margins[23] = m_dda_b2_mv
let k = 0
while k < 24
  if margins[k] < sat_margin_min_mv
    let sat_margin_min_mv = margins[k]
    let sat_margin_min_idx = k
  end
  let k = k + 1
end
print m_s1_tail_mv m_s1_inp_mv m_s1_inn_mv m_s1_loadp_mv m_s1_loadn_mv m_s2_csp_mv m_s2_csn_mv
print m_s2_loadp_mv m_s2_loadn_mv m_s3_mainp_mv m_s3_mainn_mv m_s3_sinkp_mv
print m_s3_sinkn_mv m_s3_cmcp_mv m_s3_cmcn_mv m_s3_ffp_mv m_s3_ffn_mv m_dda_ref_mv
print m_dda_taila_mv m_dda_tailb_mv m_dda_a1_mv m_dda_a2_mv m_dda_b1_mv m_dda_b2_mv
print sat_margin_min_mv sat_margin_min_idx
.endc
.end
