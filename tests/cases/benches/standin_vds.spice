* stand-in cell for the tran bench's device voltages: every net the bench saves, at half of VDD plus its own bump
* The helpers come first, because the cell's own .ends closes the deck's cell.
.subckt standin_node n bump VDD VSS
Bn n VSS V = v(VDD) / 2 + v(VDD) / 1.8 * v(bump)
.ends standin_node

.subckt standin_latch bump_clkb bump_db bump_q bump_qb bump_k1 bump_k2 bump_ckc bump_dbc bump_dpc bump_dpm bump_dnc bump_dnm VDD VSS
Xnclkb clkb bump_clkb VDD VSS standin_node
Xndb db bump_db VDD VSS standin_node
Xnq q bump_q VDD VSS standin_node
Xnqb qb bump_qb VDD VSS standin_node
Xnk1 k1 bump_k1 VDD VSS standin_node
Xnk2 k2 bump_k2 VDD VSS standin_node
Xck bump_ckc VDD VSS standin_inv
Xdb bump_dbc VDD VSS standin_inv
Xdp bump_dpc bump_dpm VDD VSS standin_nand
Xdn bump_dnc bump_dnm VDD VSS standin_nand
.ends standin_latch

.subckt standin_inv bump_c VDD VSS
Xnc c bump_c VDD VSS standin_node
.ends standin_inv

.subckt standin_nand bump_c bump_m VDD VSS
Xnc c bump_c VDD VSS standin_node
Xnm m bump_m VDD VSS standin_node
.ends standin_nand

.subckt standin_stack bump_x bump_a bump_b bump_sp bump_sn VDD VSS
Xnx x bump_x VDD VSS standin_node
Xna a bump_a VDD VSS standin_node
Xnb b bump_b VDD VSS standin_node
Xnsp sp bump_sp VDD VSS standin_node
Xnsn sn bump_sn VDD VSS standin_node
.ends standin_stack

.subckt standin_drivers bump_xlatch_clkb bump_xlatch_db bump_xlatch_q bump_xlatch_qb bump_xlatch_k1 bump_xlatch_k2 bump_xlatch_xck_c bump_xlatch_xdb_c bump_xlatch_xdp_c bump_xlatch_xdp_m bump_xlatch_xdn_c bump_xlatch_xdn_m bump_xlop_c bump_xlop_m bump_xlon_c bump_xlon_m VDD VSS
Xlatch bump_xlatch_clkb bump_xlatch_db bump_xlatch_q bump_xlatch_qb bump_xlatch_k1 bump_xlatch_k2 bump_xlatch_xck_c bump_xlatch_xdb_c bump_xlatch_xdp_c bump_xlatch_xdp_m bump_xlatch_xdn_c bump_xlatch_xdn_m VDD VSS standin_latch
Xlop bump_xlop_c bump_xlop_m VDD VSS standin_nand
Xlon bump_xlon_c bump_xlon_m VDD VSS standin_nand
.ends standin_drivers

.subckt cell OUTP OUTN D CLK LOP LON CS VBS VBC VC VDD VSS units=16 wsw=16 wlo=16 wcas=20
* The bumps are 0 V sources that a test rewrites, each scaled by VDD over 1.8 V, so that
* a bump shows only while VDD is up: in the record, and in the power-up after the ramp.
Vxstack_x bump_xstack_x VSS 0
Vxstack_a bump_xstack_a VSS 0
Vxstack_b bump_xstack_b VSS 0
Vxstack_sp bump_xstack_sp VSS 0
Vxstack_sn bump_xstack_sn VSS 0
Vdp bump_dp VSS 0
Vdn bump_dn VSS 0
Vlopi bump_lopi VSS 0
Vloni bump_loni VSS 0
Vxdrivers_xlatch_clkb bump_xdrivers_xlatch_clkb VSS 0
Vxdrivers_xlatch_db bump_xdrivers_xlatch_db VSS 0
Vxdrivers_xlatch_q bump_xdrivers_xlatch_q VSS 0
Vxdrivers_xlatch_qb bump_xdrivers_xlatch_qb VSS 0
Vxdrivers_xlatch_k1 bump_xdrivers_xlatch_k1 VSS 0
Vxdrivers_xlatch_k2 bump_xdrivers_xlatch_k2 VSS 0
Vxdrivers_xlatch_xck_c bump_xdrivers_xlatch_xck_c VSS 0
Vxdrivers_xlatch_xdb_c bump_xdrivers_xlatch_xdb_c VSS 0
Vxdrivers_xlatch_xdp_c bump_xdrivers_xlatch_xdp_c VSS 0
Vxdrivers_xlatch_xdp_m bump_xdrivers_xlatch_xdp_m VSS 0
Vxdrivers_xlatch_xdn_c bump_xdrivers_xlatch_xdn_c VSS 0
Vxdrivers_xlatch_xdn_m bump_xdrivers_xlatch_xdn_m VSS 0
Vxdrivers_xlop_c bump_xdrivers_xlop_c VSS 0
Vxdrivers_xlop_m bump_xdrivers_xlop_m VSS 0
Vxdrivers_xlon_c bump_xdrivers_xlon_c VSS 0
Vxdrivers_xlon_m bump_xdrivers_xlon_m VSS 0
Xndp dp bump_dp VDD VSS standin_node
Xndn dn bump_dn VDD VSS standin_node
Xnlopi lopi bump_lopi VDD VSS standin_node
Xnloni loni bump_loni VDD VSS standin_node
Xstack bump_xstack_x bump_xstack_a bump_xstack_b bump_xstack_sp bump_xstack_sn VDD VSS standin_stack
Xdrivers bump_xdrivers_xlatch_clkb bump_xdrivers_xlatch_db bump_xdrivers_xlatch_q bump_xdrivers_xlatch_qb bump_xdrivers_xlatch_k1 bump_xdrivers_xlatch_k2 bump_xdrivers_xlatch_xck_c bump_xdrivers_xlatch_xdb_c bump_xdrivers_xlatch_xdp_c bump_xdrivers_xlatch_xdp_m bump_xdrivers_xlatch_xdn_c bump_xdrivers_xlatch_xdn_m bump_xdrivers_xlop_c bump_xdrivers_xlop_m bump_xdrivers_xlon_c bump_xdrivers_xlon_m VDD VSS standin_drivers
Rcs CS VSS 1meg
Rp OUTP VSS 1meg
Rn OUTN VSS 1meg
.ends cell
