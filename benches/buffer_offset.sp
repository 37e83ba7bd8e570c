Kurib buffer alone: systematic input offset in unity gain, input at the corner's reference gate
vsupply vdd 0 {vdd}

* bias copy from kurib_bias: 10 uA with a cascoded PMOS copy's 100 MOhm and 0.5 pF
ibias vdd ibias 10u
rbias vdd ibias 100meg
cbias vdd ibias 0.5p

* reference gate behind the core's gate wire; EN high
vinp inp_source 0 {ga}
rinp inp_source inp 1k
venb enb_source 0 0
renb enb_source enb 1k

xbuffer vdd 0 ibias enb inp out out kurib_buffer

* first string segment and its tap, ended at the far end of the string's voltage
xseg_0 out seg_mid 0 rhigh w=1u l=33.7u
xseg_1 seg_mid tap 0 rhigh w=1u l=33.7u
xtap_0 tap 0 cap_cmim w=66.8u l=66.8u
xtap_1 tap 0 cap_cmim w=66.8u l=66.8u
xtap_2 tap 0 cap_cmim w=66.8u l=66.8u
vfar far 0 {ga}
rfar tap far 800k

.control
op
let signed_uv = 1e6 * (v(out) - v(inp))
let offset_uv = abs(signed_uv)
let out_v = v(out)
echo "offset_uv = $&offset_uv"
echo "offset_signed_uv = $&signed_uv"
echo "out_v = $&out_v"
.endc
.end
