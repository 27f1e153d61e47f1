* sense_amp
.subckt sense_amp INP INN SAE Q QB VDD VSS

* enable buffer
XBN sae_b SAE VSS VSS sg13_lv_nmos w=2u l=0.13u $ drives four switch and four reset gates
XBP sae_b SAE VDD VDD sg13_lv_pmos w=4u l=0.13u $ twice the nmos for a symmetric edge

* input pair on VDD, clock switches in the drain legs
* No tail device is used. The input pair stays inverted while SAE is low, so a floating RBL sees
* a dip of a few tens of mV at the decision rather than the full channel charge of a tail-switched pair.
XIP source_p INP VDD VDD sg13_lv_pmos w=2u l=0.5u $ 1 um2 for a 3 mV pair sigma, long so the pair limits the current
XIN source_n INN VDD VDD sg13_lv_pmos w=2u l=0.5u $ matched to XIP
XSP drain_p sae_b source_p VDD sg13_lv_pmos w=4u l=0.13u $ twice the input width so the input pair stays in control
XSN drain_n sae_b source_n VDD sg13_lv_pmos w=4u l=0.13u $ matched to XSP

* latch
XLPP out_p out_n drain_p VDD sg13_lv_pmos w=2u l=0.2u $ l above minimum for matching, about 5 mV pair sigma
XLPN out_n out_p drain_n VDD sg13_lv_pmos w=2u l=0.2u $ matched to XLPP
XLNP out_p out_n VSS VSS sg13_lv_nmos w=1.5u l=0.3u $ area against offset; wider slows the decision
XLNN out_n out_p VSS VSS sg13_lv_nmos w=1.5u l=0.3u $ matched to XLNP

* reset low while SAE is low
XRP out_p sae_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum, clears out_p within the reset phase
XRN out_n sae_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ matched to XRP
XRDP drain_p sae_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ clears drain_p so no decision carries over
XRDN drain_n sae_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ matched to XRDP

* nor latch, holds at (0, 0)
XQN1 Q out_p VSS VSS sg13_lv_nmos w=0.7u l=0.13u $ small load on out_p
XQN2 Q QB VSS VSS sg13_lv_nmos w=0.7u l=0.13u $ same as XQN1
XQP1 q_stack out_p VDD VDD sg13_lv_pmos w=1u l=0.13u $ series pair, sized for about 0.15 ns to Q
XQP2 Q QB q_stack VDD sg13_lv_pmos w=1u l=0.13u $ same as XQP1
XQBN1 QB out_n VSS VSS sg13_lv_nmos w=0.7u l=0.13u $ mirror of XQN1
XQBN2 QB Q VSS VSS sg13_lv_nmos w=0.7u l=0.13u $ mirror of XQN2
XQBP1 qb_stack out_n VDD VDD sg13_lv_pmos w=1u l=0.13u $ mirror of XQP1
XQBP2 QB Q qb_stack VDD sg13_lv_pmos w=1u l=0.13u $ mirror of XQP2
.ends sense_amp
