* kp_dac: 3-bit tail-current DAC of kunpass, one binary-weighted set of sinks per tail
* design note: docs/design/kp_dac.md
.subckt kp_dac tail1 tail2 b0 b1 b2 vbd vbc vdd vss
* bit 0: complement, transmission gate vbd -> g0, pull-down g0 -> vss
XMIP0 b0b b0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMIN0 b0b b0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTN0 g0 b0 vbd vss sg13_lv_nmos w=4u l=0.13u ng=4 as=0.76p ad=1.06p ps=5.52u pd=8.12u
XMTP0 g0 b0b vbd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD0 g0 b0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bit 1: complement, transmission gate vbd -> g1, pull-down g1 -> vss
XMIP1 b1b b1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMIN1 b1b b1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTN1 g1 b1 vbd vss sg13_lv_nmos w=4u l=0.13u ng=4 as=0.76p ad=1.06p ps=5.52u pd=8.12u
XMTP1 g1 b1b vbd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD1 g1 b1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bit 2: complement, transmission gate vbd -> g2, pull-down g2 -> vss
XMIP2 b2b b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMIN2 b2b b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTN2 g2 b2 vbd vss sg13_lv_nmos w=4u l=0.13u ng=4 as=0.76p ad=1.06p ps=5.52u pd=8.12u
XMTP2 g2 b2b vbd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD2 g2 b2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* tail1 units: bit 0 x1, bit 1 x2, bit 2 x4 (27.5 uA each)
XMC_t1_b0a tail1 vbc s_t1_b0a vss sg13_lv_nmos w=22u l=0.5u ng=11 as=4.48p ad=4.48p ps=28.48u pd=28.48u
XMB_t1_b0a s_t1_b0a g0 vss vss sg13_lv_nmos w=11u l=1u ng=11 as=2.24p ad=2.24p ps=16.48u pd=16.48u
XMC_t1_b1a tail1 vbc s_t1_b1a vss sg13_lv_nmos w=22u l=0.5u ng=11 as=4.48p ad=4.48p ps=28.48u pd=28.48u
XMB_t1_b1a s_t1_b1a g1 vss vss sg13_lv_nmos w=11u l=1u ng=11 as=2.24p ad=2.24p ps=16.48u pd=16.48u
XMC_t1_b1b tail1 vbc s_t1_b1b vss sg13_lv_nmos w=22u l=0.5u ng=11 as=4.48p ad=4.48p ps=28.48u pd=28.48u
XMB_t1_b1b s_t1_b1b g1 vss vss sg13_lv_nmos w=11u l=1u ng=11 as=2.24p ad=2.24p ps=16.48u pd=16.48u
XMC_t1_b2a tail1 vbc s_t1_b2a vss sg13_lv_nmos w=22u l=0.5u ng=11 as=4.48p ad=4.48p ps=28.48u pd=28.48u
XMB_t1_b2a s_t1_b2a g2 vss vss sg13_lv_nmos w=11u l=1u ng=11 as=2.24p ad=2.24p ps=16.48u pd=16.48u
XMC_t1_b2b tail1 vbc s_t1_b2b vss sg13_lv_nmos w=22u l=0.5u ng=11 as=4.48p ad=4.48p ps=28.48u pd=28.48u
XMB_t1_b2b s_t1_b2b g2 vss vss sg13_lv_nmos w=11u l=1u ng=11 as=2.24p ad=2.24p ps=16.48u pd=16.48u
XMC_t1_b2c tail1 vbc s_t1_b2c vss sg13_lv_nmos w=22u l=0.5u ng=11 as=4.48p ad=4.48p ps=28.48u pd=28.48u
XMB_t1_b2c s_t1_b2c g2 vss vss sg13_lv_nmos w=11u l=1u ng=11 as=2.24p ad=2.24p ps=16.48u pd=16.48u
XMC_t1_b2d tail1 vbc s_t1_b2d vss sg13_lv_nmos w=22u l=0.5u ng=11 as=4.48p ad=4.48p ps=28.48u pd=28.48u
XMB_t1_b2d s_t1_b2d g2 vss vss sg13_lv_nmos w=11u l=1u ng=11 as=2.24p ad=2.24p ps=16.48u pd=16.48u
* tail2 units: bit 0 x1, bit 1 x2, bit 2 x4 (27.5 uA each)
XMC_t2_b0a tail2 vbc s_t2_b0a vss sg13_lv_nmos w=22u l=0.5u ng=11 as=4.48p ad=4.48p ps=28.48u pd=28.48u
XMB_t2_b0a s_t2_b0a g0 vss vss sg13_lv_nmos w=11u l=1u ng=11 as=2.24p ad=2.24p ps=16.48u pd=16.48u
XMC_t2_b1a tail2 vbc s_t2_b1a vss sg13_lv_nmos w=22u l=0.5u ng=11 as=4.48p ad=4.48p ps=28.48u pd=28.48u
XMB_t2_b1a s_t2_b1a g1 vss vss sg13_lv_nmos w=11u l=1u ng=11 as=2.24p ad=2.24p ps=16.48u pd=16.48u
XMC_t2_b1b tail2 vbc s_t2_b1b vss sg13_lv_nmos w=22u l=0.5u ng=11 as=4.48p ad=4.48p ps=28.48u pd=28.48u
XMB_t2_b1b s_t2_b1b g1 vss vss sg13_lv_nmos w=11u l=1u ng=11 as=2.24p ad=2.24p ps=16.48u pd=16.48u
XMC_t2_b2a tail2 vbc s_t2_b2a vss sg13_lv_nmos w=22u l=0.5u ng=11 as=4.48p ad=4.48p ps=28.48u pd=28.48u
XMB_t2_b2a s_t2_b2a g2 vss vss sg13_lv_nmos w=11u l=1u ng=11 as=2.24p ad=2.24p ps=16.48u pd=16.48u
XMC_t2_b2b tail2 vbc s_t2_b2b vss sg13_lv_nmos w=22u l=0.5u ng=11 as=4.48p ad=4.48p ps=28.48u pd=28.48u
XMB_t2_b2b s_t2_b2b g2 vss vss sg13_lv_nmos w=11u l=1u ng=11 as=2.24p ad=2.24p ps=16.48u pd=16.48u
XMC_t2_b2c tail2 vbc s_t2_b2c vss sg13_lv_nmos w=22u l=0.5u ng=11 as=4.48p ad=4.48p ps=28.48u pd=28.48u
XMB_t2_b2c s_t2_b2c g2 vss vss sg13_lv_nmos w=11u l=1u ng=11 as=2.24p ad=2.24p ps=16.48u pd=16.48u
XMC_t2_b2d tail2 vbc s_t2_b2d vss sg13_lv_nmos w=22u l=0.5u ng=11 as=4.48p ad=4.48p ps=28.48u pd=28.48u
XMB_t2_b2d s_t2_b2d g2 vss vss sg13_lv_nmos w=11u l=1u ng=11 as=2.24p ad=2.24p ps=16.48u pd=16.48u
.ends kp_dac
