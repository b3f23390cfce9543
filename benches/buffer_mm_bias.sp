sealock starve bias of one chain at one band and trim code
* Bias, trim DAC and band DAC alone (chain_code.sp), nominal or with the seed's band DAC mismatch as cells.sp
* holds it: the ring's starve gates draw no DC current, so VCP and VCN at the operating point are the chain's own.
.include corner.sp
.include cells.sp
.include params.sp

vdd vdd 0 {vdd}

.include chain_code.sp

.control
op
let vcp_v = v(vcp)
let vcn_v = v(vcn)
echo "vcp_v = $&vcp_v"
echo "vcn_v = $&vcn_v"
echo sealock_deck_done
.endc
.end
