* Reference mount, included by the mount decks. The board's supplies are bvdda
* and bvddd, its ground is node 0, and the RF ports sit at board_in and board_out,
* where the board's 50 ohm lines meet the RF bonds with no match.
* The die's pads are rfin, rfout, dvdda, dvddd, dvss and dvssrf.

.param lbond = 0.5n
.param kbond = 0.3
.csparam kbond = {kbond}

* BONDS
* One bondwire a pad, 50 mohm of wire each. Pad order along the edge: VSSRF
* VSSRF RFIN VSSRF VSSRF VDDD, the logic pins and ATEST, VDDA VDDA VSS RFOUT VSS
* VSS. Bonds side by side couple by kbond.
lb_rf1 0 m_rf1 {lbond}
rb_rf1 m_rf1 dvssrf 0.05
lb_rf2 0 m_rf2 {lbond}
rb_rf2 m_rf2 dvssrf 0.05
lb_in board_in m_in {lbond}
rb_in m_in rfin 0.05
lb_rf3 0 m_rf3 {lbond}
rb_rf3 m_rf3 dvssrf 0.05
lb_rf4 0 m_rf4 {lbond}
rb_rf4 m_rf4 dvssrf 0.05
lb_dd bvddd m_dd {lbond}
rb_dd m_dd dvddd 0.05
lb_da1 bvdda m_da1 {lbond}
rb_da1 m_da1 dvdda 0.05
lb_da2 bvdda m_da2 {lbond}
rb_da2 m_da2 dvdda 0.05
lb_ss1 0 m_ss1 {lbond}
rb_ss1 m_ss1 dvss 0.05
lb_out board_out m_out {lbond}
rb_out m_out rfout 0.05
lb_ss2 0 m_ss2 {lbond}
rb_ss2 m_ss2 dvss 0.05
lb_ss3 0 m_ss3 {lbond}
rb_ss3 m_ss3 dvss 0.05

* COUPLING
* Every bond is wound the same way from board to die, so neighbours couple
* with a positive k.
k_rf1_rf2 lb_rf1 lb_rf2 {kbond}
k_rf2_in lb_rf2 lb_in {kbond}
k_in_rf3 lb_in lb_rf3 {kbond}
k_rf3_rf4 lb_rf3 lb_rf4 {kbond}
k_rf4_dd lb_rf4 lb_dd {kbond}
k_da1_da2 lb_da1 lb_da2 {kbond}
k_da2_ss1 lb_da2 lb_ss1 {kbond}
k_ss1_out lb_ss1 lb_out {kbond}
k_out_ss2 lb_out lb_ss2 {kbond}
k_ss2_ss3 lb_ss2 lb_ss3 {kbond}
* With one bond a port the bonds left become neighbours: VSSRF RFIN VDDD VDDA
* VSS RFOUT. These couplings are 0 until a short-of-pads case sets them.
k_in_dd lb_in lb_dd 0
k_dd_da2 lb_dd lb_da2 0

* PADS
cpad_rf1 dvssrf dvss 80f
cpad_rf2 dvssrf dvss 80f
cpad_rf3 dvssrf dvss 80f
cpad_rf4 dvssrf dvss 80f
cpad_dd dvddd dvss 80f
cpad_da1 dvdda dvss 80f
cpad_da2 dvdda dvss 80f
cpad_in rfin dvss 80f
cpad_out rfout dvss 80f

* WIRE LISTS FOR THE DECKS' CASES
* Every bond, and the links that a mount short of pads opens: it keeps the VSSRF
* bond beside RFIN, VDDD, the VDDA bond beside VSS and the VSS bond beside RFOUT.
.control
set bond_wires = ( lb_rf1 lb_rf2 lb_in lb_rf3 lb_rf4 lb_dd lb_da1 lb_da2 lb_ss1 lb_out lb_ss2 lb_ss3 )
set short_open = ( rb_rf1 rb_rf3 rb_rf4 rb_da1 rb_ss2 rb_ss3 )
.endc
