* Forward current of the biased wells, estimated with the kit's own devices at each
* junction's voltage. Written by python3 -m sorge.wells from designs/crr/topology.toml;
* do not edit.
bfw_m_ln_p_s fwa_m_ln_p_s 0 v=min(0.9, v(xdut.pwl)-v(xdut.z_p))
vfw_m_ln_p_s fwa_m_ln_p_s fwb_m_ln_p_s 0
xfw_m_ln_p_s fwb_m_ln_p_s 0 dantenna l=158.8u w=0.3597u
bfw_m_ln_p_d fwa_m_ln_p_d 0 v=min(0.9, v(xdut.pwl)-v(xdut.x_p))
vfw_m_ln_p_d fwa_m_ln_p_d fwb_m_ln_p_d 0
xfw_m_ln_p_d fwb_m_ln_p_d 0 dantenna l=150.5u w=0.3636u
bfw_m_ln_n_s fwa_m_ln_n_s 0 v=min(0.9, v(xdut.pwl)-v(xdut.z_n))
vfw_m_ln_n_s fwa_m_ln_n_s fwb_m_ln_n_s 0
xfw_m_ln_n_s fwb_m_ln_n_s 0 dantenna l=158.8u w=0.3597u
bfw_m_ln_n_d fwa_m_ln_n_d 0 v=min(0.9, v(xdut.pwl)-v(xdut.x_n))
vfw_m_ln_n_d fwa_m_ln_n_d fwb_m_ln_n_d 0
xfw_m_ln_n_d fwb_m_ln_n_d 0 dantenna l=150.5u w=0.3636u
bfw_m_ai_ip_s fwa_m_ai_ip_s 0 v=min(0.9, v(xdut.s_ai_ip)-v(xdut.nwl))
vfw_m_ai_ip_s fwa_m_ai_ip_s fwb_m_ai_ip_s 0
xfw_m_ai_ip_s 0 0 fwb_m_ai_ip_s pnpMPA a=48.6p p=269.7u ac=323.9p pc=658.1u
bfw_m_ai_ip_d fwa_m_ai_ip_d 0 v=min(0.9, v(out_ip)-v(xdut.nwl))
vfw_m_ai_ip_d fwa_m_ai_ip_d fwb_m_ai_ip_d 0
xfw_m_ai_ip_d 0 0 fwb_m_ai_ip_d pnpMPA a=45.6p p=249.1u ac=303.9p pc=607.9u
bfw_m_ai_qp_s fwa_m_ai_qp_s 0 v=min(0.9, v(xdut.s_ai_qp)-v(xdut.nwl))
vfw_m_ai_qp_s fwa_m_ai_qp_s fwb_m_ai_qp_s 0
xfw_m_ai_qp_s 0 0 fwb_m_ai_qp_s pnpMPA a=48.6p p=269.7u ac=323.9p pc=658.1u
bfw_m_ai_qp_d fwa_m_ai_qp_d 0 v=min(0.9, v(out_qp)-v(xdut.nwl))
vfw_m_ai_qp_d fwa_m_ai_qp_d fwb_m_ai_qp_d 0
xfw_m_ai_qp_d 0 0 fwb_m_ai_qp_d pnpMPA a=45.6p p=249.1u ac=303.9p pc=607.9u
bfw_m_nc_in_s fwa_m_nc_in_s 0 v=min(0.9, v(xdut.s_nc_in)-v(xdut.nwl))
vfw_m_nc_in_s fwa_m_nc_in_s fwb_m_nc_in_s 0
xfw_m_nc_in_s 0 0 fwb_m_nc_in_s pnpMPA a=48.6p p=269.7u ac=323.9p pc=658.1u
bfw_m_nc_in_d fwa_m_nc_in_d 0 v=min(0.9, v(out_in)-v(xdut.nwl))
vfw_m_nc_in_d fwa_m_nc_in_d fwb_m_nc_in_d 0
xfw_m_nc_in_d 0 0 fwb_m_nc_in_d pnpMPA a=45.6p p=249.1u ac=303.9p pc=607.9u
bfw_m_nc_qn_s fwa_m_nc_qn_s 0 v=min(0.9, v(xdut.s_nc_qn)-v(xdut.nwl))
vfw_m_nc_qn_s fwa_m_nc_qn_s fwb_m_nc_qn_s 0
xfw_m_nc_qn_s 0 0 fwb_m_nc_qn_s pnpMPA a=48.6p p=269.7u ac=323.9p pc=658.1u
bfw_m_nc_qn_d fwa_m_nc_qn_d 0 v=min(0.9, v(out_qn)-v(xdut.nwl))
vfw_m_nc_qn_d fwa_m_nc_qn_d fwb_m_nc_qn_d 0
xfw_m_nc_qn_d 0 0 fwb_m_nc_qn_d pnpMPA a=45.6p p=249.1u ac=303.9p pc=607.9u
bfw_m_ai_in_s fwa_m_ai_in_s 0 v=min(0.9, v(xdut.s_ai_in)-v(xdut.nwl))
vfw_m_ai_in_s fwa_m_ai_in_s fwb_m_ai_in_s 0
xfw_m_ai_in_s 0 0 fwb_m_ai_in_s pnpMPA a=48.6p p=269.7u ac=323.9p pc=658.1u
bfw_m_ai_in_d fwa_m_ai_in_d 0 v=min(0.9, v(out_in)-v(xdut.nwl))
vfw_m_ai_in_d fwa_m_ai_in_d fwb_m_ai_in_d 0
xfw_m_ai_in_d 0 0 fwb_m_ai_in_d pnpMPA a=45.6p p=249.1u ac=303.9p pc=607.9u
bfw_m_ai_qn_s fwa_m_ai_qn_s 0 v=min(0.9, v(xdut.s_ai_qn)-v(xdut.nwl))
vfw_m_ai_qn_s fwa_m_ai_qn_s fwb_m_ai_qn_s 0
xfw_m_ai_qn_s 0 0 fwb_m_ai_qn_s pnpMPA a=48.6p p=269.7u ac=323.9p pc=658.1u
bfw_m_ai_qn_d fwa_m_ai_qn_d 0 v=min(0.9, v(out_qn)-v(xdut.nwl))
vfw_m_ai_qn_d fwa_m_ai_qn_d fwb_m_ai_qn_d 0
xfw_m_ai_qn_d 0 0 fwb_m_ai_qn_d pnpMPA a=45.6p p=249.1u ac=303.9p pc=607.9u
bfw_m_nc_ip_s fwa_m_nc_ip_s 0 v=min(0.9, v(xdut.s_nc_ip)-v(xdut.nwl))
vfw_m_nc_ip_s fwa_m_nc_ip_s fwb_m_nc_ip_s 0
xfw_m_nc_ip_s 0 0 fwb_m_nc_ip_s pnpMPA a=48.6p p=269.7u ac=323.9p pc=658.1u
bfw_m_nc_ip_d fwa_m_nc_ip_d 0 v=min(0.9, v(out_ip)-v(xdut.nwl))
vfw_m_nc_ip_d fwa_m_nc_ip_d fwb_m_nc_ip_d 0
xfw_m_nc_ip_d 0 0 fwb_m_nc_ip_d pnpMPA a=45.6p p=249.1u ac=303.9p pc=607.9u
bfw_m_nc_qp_s fwa_m_nc_qp_s 0 v=min(0.9, v(xdut.s_nc_qp)-v(xdut.nwl))
vfw_m_nc_qp_s fwa_m_nc_qp_s fwb_m_nc_qp_s 0
xfw_m_nc_qp_s 0 0 fwb_m_nc_qp_s pnpMPA a=48.6p p=269.7u ac=323.9p pc=658.1u
bfw_m_nc_qp_d fwa_m_nc_qp_d 0 v=min(0.9, v(out_qp)-v(xdut.nwl))
vfw_m_nc_qp_d fwa_m_nc_qp_d fwb_m_nc_qp_d 0
xfw_m_nc_qp_d 0 0 fwb_m_nc_qp_d pnpMPA a=45.6p p=249.1u ac=303.9p pc=607.9u
bfw_m_ln_rep_s fwa_m_ln_rep_s 0 v=min(0.9, v(xdut.pwl)-v(xdut.z_rep))
vfw_m_ln_rep_s fwa_m_ln_rep_s fwb_m_ln_rep_s 0
xfw_m_ln_rep_s fwb_m_ln_rep_s 0 dantenna l=2.88u w=0.34u
bfw_m_ln_rep_d fwa_m_ln_rep_d 0 v=min(0.9, v(xdut.pwl)-v(vdd))
vfw_m_ln_rep_d fwa_m_ln_rep_d fwb_m_ln_rep_d 0
xfw_m_ln_rep_d fwb_m_ln_rep_d 0 dantenna l=2.88u w=0.34u
bfw_m_ai_rep_s fwa_m_ai_rep_s 0 v=min(0.9, v(xdut.s_rep)-v(xdut.nwl))
vfw_m_ai_rep_s fwa_m_ai_rep_s fwb_m_ai_rep_s 0
xfw_m_ai_rep_s 0 0 fwb_m_ai_rep_s pnpMPA a=3.91p p=23.68u ac=26.06p pc=57.78u
bfw_m_ai_rep_d fwa_m_ai_rep_d 0 v=min(0.9, v(xdut.vaib)-v(xdut.nwl))
vfw_m_ai_rep_d fwa_m_ai_rep_d fwb_m_ai_rep_d 0
xfw_m_ai_rep_d 0 0 fwb_m_ai_rep_d pnpMPA a=3.91p p=23.68u ac=26.06p pc=57.78u
* the PNP's current gain at the bench's corner, from one device at 0.6 V
vfw_beta_e fw_beta 0 0.6
vfw_beta_c 0 fw_beta_c 0
xfw_beta fw_beta_c 0 fw_beta pnpMPA
