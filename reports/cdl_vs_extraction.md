# CDL against extraction: the same bench, tt

`.venv/bin/python benchmarks/cdl_vs_extraction.py` (signoff/schematic_sim.py; the test is `tests/test_signoff_cells.py::test_cdl_simulates_like_its_extraction`).

Per figure (delay and output transition of every arc at the middle table slew and load, the decap's capacitance, the tie's output resistance): *ratio* = extraction (R+C) / CDL, *wiring* = extraction / devices-only extraction, *devices/CDL* = ratio / wiring, which must lie in [0.98, 1.35]. *Half* / *double*: of the CDL's devices, how many make the check fail when that one device is at half strength (w / 2, or L x 2 where w / 2 is below the kit's smallest model bin) / at double width in a copy of the CDL; the devices it misses are listed below.

| config | cell | figures | ratio | wiring | devices/CDL | half caught | double caught |
|---|---|---|---|---|---|---|---|
| core-boundary | bs_buf_2 | 4 | 1.187-1.250 | 1.147-1.217 | 1.027-1.036 | 4/4 | 2/4 |
| core-boundary | bs_buf_8 | 4 | 1.194-1.366 | 1.178-1.336 | 1.014-1.024 | 4/4 | 2/4 |
| core-boundary | bs_conb_1 | 2 | 1.132-1.166 | 1.132-1.166 | 1.000-1.000 | 2/2 | 2/2 |
| core-boundary | bs_dcvsl_maj3_1 | 48 | 1.314-1.591 | 1.234-1.406 | 1.054-1.138 | 16/16 | 8/16 |
| core-boundary | bs_dcvsl_mux2_1 | 48 | 1.315-1.512 | 1.246-1.379 | 1.047-1.097 | 12/12 | 6/12 |
| core-boundary | bs_dcvsl_nand2_1 | 16 | 1.246-1.453 | 1.197-1.338 | 1.038-1.094 | 10/10 | 7/10 |
| core-boundary | bs_dcvsl_xor2_1 | 32 | 1.316-1.500 | 1.263-1.379 | 1.042-1.098 | 12/12 | 8/12 |
| core-boundary | bs_decap_4 | 1 | 1.177-1.177 | 1.177-1.177 | 1.000-1.000 | 2/2 | 2/2 |
| core-boundary | bs_dfrtp_1 | 12 | 1.598-2.024 | 1.408-1.728 | 1.134-1.297 | 7/30 | 6/30 |
| core-boundary | bs_fill_1 | - | no devices | | | | |
| core-boundary | bs_fill_2 | - | no devices | | | | |
| core-boundary | bs_inv_1 | 4 | 1.113-1.159 | 1.083-1.125 | 1.028-1.034 | 2/2 | 2/2 |
| core-boundary | bs_inv_4 | 4 | 1.109-1.163 | 1.097-1.146 | 1.012-1.015 | 2/2 | 2/2 |
| core-boundary | bs_lcff_cpn_1 | 4 | 1.479-1.712 | 1.327-1.361 | 1.111-1.258 | 3/28 | 3/28 |
| core-boundary | bs_lcff_cpn_2 | 4 | 1.431-1.688 | 1.320-1.354 | 1.076-1.247 | 4/28 | 3/28 |
| core-boundary | bs_lcff_phl_1 | 4 | 1.548-1.702 | 1.394-1.463 | 1.110-1.163 | 4/28 | 3/28 |
| core-boundary | bs_lcff_slls_1 | 4 | 1.555-1.799 | 1.378-1.518 | 1.129-1.185 | 5/19 | 4/19 |
| core-boundary | bs_lsbuf_dcvsl_1 | 4 | 1.214-1.385 | 1.163-1.274 | 1.044-1.087 | 5/6 | 4/6 |
| core-boundary | bs_lsbuf_dcvsl_4 | 4 | 1.204-1.327 | 1.177-1.290 | 1.023-1.038 | 4/6 | 4/6 |
| core-boundary | bs_lsbufiso_1 | 8 | 1.151-1.408 | 1.106-1.296 | 1.035-1.086 | 6/8 | 6/8 |
| core-boundary | bs_tap_1 | - | no devices | | | | |
| io-boundary | bs_buf_2 | 4 | 1.136-1.175 | 1.099-1.133 | 1.028-1.046 | 4/4 | 4/4 |
| io-boundary | bs_buf_8 | 4 | 1.129-1.231 | 1.116-1.209 | 1.011-1.019 | 4/4 | 4/4 |
| io-boundary | bs_conb_1 | 2 | 1.070-1.074 | 1.070-1.074 | 1.000-1.000 | 2/2 | 2/2 |
| io-boundary | bs_dcvsl_maj3_1 | 48 | 1.338-1.664 | 1.296-1.508 | 1.033-1.128 | 28/28 | 10/28 |
| io-boundary | bs_dcvsl_mux2_1 | 48 | 1.347-1.550 | 1.287-1.410 | 1.047-1.108 | 18/18 | 10/18 |
| io-boundary | bs_dcvsl_nand2_1 | 16 | 1.184-1.404 | 1.140-1.289 | 1.031-1.089 | 14/14 | 6/14 |
| io-boundary | bs_dcvsl_xor2_1 | 32 | 1.365-1.536 | 1.323-1.428 | 1.031-1.107 | 18/18 | 10/18 |
| io-boundary | bs_decap_4 | 1 | 1.490-1.490 | 1.490-1.490 | 1.000-1.000 | 2/2 | 2/2 |
| io-boundary | bs_dfrtp_1 | 12 | 1.445-1.814 | 1.291-1.617 | 1.112-1.160 | 10/30 | 3/30 |
| io-boundary | bs_fill_1 | - | no devices | | | | |
| io-boundary | bs_fill_2 | - | no devices | | | | |
| io-boundary | bs_inv_1 | 4 | 1.097-1.171 | 1.061-1.109 | 1.034-1.056 | 2/2 | 2/2 |
| io-boundary | bs_inv_4 | 4 | 1.075-1.154 | 1.062-1.131 | 1.012-1.020 | 2/2 | 2/2 |
| io-boundary | bs_lcff_cpn_1 | 4 | 1.508-1.604 | 1.354-1.465 | 1.090-1.184 | 5/36 | 4/36 |
| io-boundary | bs_lcff_cpn_2 | 4 | 1.419-1.567 | 1.338-1.355 | 1.052-1.171 | 5/36 | 3/36 |
| io-boundary | bs_lcff_phl_1 | 4 | 1.417-1.687 | 1.305-1.435 | 1.083-1.176 | 8/33 | 4/33 |
| io-boundary | bs_lcff_slls_1 | 4 | 1.516-1.807 | 1.364-1.559 | 1.112-1.170 | 3/28 | 3/28 |
| io-boundary | bs_lsbuf_dcvsl_1 | 4 | 1.234-1.365 | 1.164-1.271 | 1.046-1.075 | 6/8 | 4/8 |
| io-boundary | bs_lsbuf_dcvsl_4 | 4 | 1.170-1.233 | 1.148-1.200 | 1.019-1.031 | 6/8 | 4/8 |
| io-boundary | bs_lsbufiso_1 | 8 | 1.097-1.392 | 1.066-1.298 | 1.029-1.073 | 8/10 | 6/10 |
| io-boundary | bs_tap_1 | - | no devices | | | | |

Devices whose damage the check does not see (every figure stays within the margin):

- core-boundary bs_buf_2, double: XMN1, XMP1
- core-boundary bs_buf_8, double: XMN1, XMP1
- core-boundary bs_dcvsl_maj3_1, double: XMN2, XMN3, XMN4, XMN5, XMN7, XMN8, XMN9, XMN10
- core-boundary bs_dcvsl_mux2_1, double: XMN1, XMN2, XMN3, XMN4, XMN5, XMN6
- core-boundary bs_dcvsl_nand2_1, double: XMN1, XMN2, XMN4
- core-boundary bs_dcvsl_xor2_1, double: XMN1, XMN2, XMN4, XMN5
- core-boundary bs_dfrtp_1, half: XCKN_MN, XCKN_MP, XCKP_MN, XMIN_MP1, XMIN_MP2, XMIN_MN2, XMIN_MN1, XMFW_MN, XMFW_MP, XMFB_MPY, XMFB_MPR, XMFB_MPC, XMFB_MNC, XMFB_MNY, XMFB_MNR, XSIN_MN2, XSIN_MN1, XSFW_MN, XSFW_MP, XSFB_MPB, XSFB_MNC, XSFB_MNB, XSFB_MNR
- core-boundary bs_dfrtp_1, double: XCKN_MN, XCKN_MP, XCKP_MN, XCKP_MP, XMIN_MP1, XMIN_MP2, XMIN_MN2, XMIN_MN1, XMFW_MN, XMFW_MP, XMFB_MPY, XMFB_MPC, XMFB_MNC, XMFB_MNY, XMFB_MNR, XSIN_MN2, XSIN_MN1, XSFW_MN, XSFW_MP, XSFB_MPB, XSFB_MPC, XSFB_MNC, XSFB_MNB, XSFB_MNR
- core-boundary bs_lcff_cpn_1, half: XP1, XN1, XN3, XN7, XN5, XP2, XN4a, XN6a, XN2a, XN4b, XN6b, XN2b, XI1_MN, XI1_MP, XCK1_MN, XCK1_MP, XCK2_MN, XCK2_MP, XCK3_MN, XCK3_MP, XI2_MN, XI3_MN, XI3_MP, XI4_MN, XI4_MP
- core-boundary bs_lcff_cpn_1, double: XP1, XN1, XN3, XN5, XP2, XN4a, XN6a, XN2a, XN4b, XN6b, XN2b, XI1_MN, XI1_MP, XCK1_MN, XCK1_MP, XCK2_MN, XCK2_MP, XCK3_MN, XCK3_MP, XI2_MN, XI2_MP, XI3_MN, XI3_MP, XI4_MN, XI4_MP
- core-boundary bs_lcff_cpn_2, half: XP1, XN1, XN3, XN7, XN5, XP2, XN4a, XN6a, XN2a, XN4b, XN6b, XN2b, XI1_MN, XI1_MP, XCK1_MN, XCK1_MP, XCK2_MN, XCK2_MP, XCK3_MN, XCK3_MP, XI2_MN, XI3_MP, XI4_MN, XI4_MP
- core-boundary bs_lcff_cpn_2, double: XP1, XN1, XN3, XN7, XN5, XP2, XN4a, XN6a, XN2a, XN4b, XN6b, XN2b, XI1_MN, XI1_MP, XCK1_MN, XCK1_MP, XCK2_MN, XCK2_MP, XCK3_MN, XCK3_MP, XI2_MN, XI2_MP, XI3_MP, XI4_MN, XI4_MP
- core-boundary bs_lcff_phl_1, half: XCK0_MN, XCK0_MP, XCK1_MNA, XCK1_MNB, XCK1_MPA, XCK1_MPB, XCK2_MN, XCK2_MP, XCK3_MNA, XCK3_MNB, XCK3_MPA, XCK3_MPB, XI1_MN, XI1_MPa, XI1_MPb, XN1, XN3a, XN2a, XN3b, XN2b, XI2_MP, XI3_MN, XI4_MN, XI4_MP
- core-boundary bs_lcff_phl_1, double: XCK0_MN, XCK0_MP, XCK1_MNA, XCK1_MNB, XCK1_MPA, XCK1_MPB, XCK2_MN, XCK2_MP, XCK3_MNA, XCK3_MNB, XCK3_MPA, XCK3_MPB, XI1_MN, XI1_MPa, XI1_MPb, XN1, XN3a, XN2a, XN3b, XN2b, XI2_MP, XI3_MN, XI3_MP, XI4_MN, XI4_MP
- core-boundary bs_lcff_slls_1, half: XI1_MN, XI1_MP, XTG1_MN, XTG1_MP, XTG2_MN, XTG2_MP, XMI1_MN, XMI1_MP, XMI2_MN, XMI2_MP, XN2, XP1, XN4, XN5
- core-boundary bs_lcff_slls_1, double: XI1_MN, XI1_MP, XTG1_MN, XTG1_MP, XTG2_MN, XTG2_MP, XMI1_MN, XMI1_MP, XMI2_MN, XMI2_MP, XN1, XN2, XN4, XN5, XI2_MN
- core-boundary bs_lsbuf_dcvsl_1, half: XMN2
- core-boundary bs_lsbuf_dcvsl_1, double: XMN1, XMN2
- core-boundary bs_lsbuf_dcvsl_4, half: XMN2, XMP2
- core-boundary bs_lsbuf_dcvsl_4, double: XMN1, XMN2
- core-boundary bs_lsbufiso_1, half: XMN2, XMP2
- core-boundary bs_lsbufiso_1, double: XMN1, XMN2
- io-boundary bs_dcvsl_maj3_1, double: XMN1a, XMN1b, XMN1c, XMN2a, XMN2b, XMN3a, XMN3b, XMN5a, XMN5b, XMN6a, XMN6b, XMN6c, XMN7a, XMN7b, XMN8a, XMN8b, XMN10a, XMN10b
- io-boundary bs_dcvsl_mux2_1, double: XMN3a, XMN3b, XMN4a, XMN4b, XMN5a, XMN5b, XMN6a, XMN6b
- io-boundary bs_dcvsl_nand2_1, double: XMN1a, XMN1b, XMN2a, XMN2b, XMN3a, XMN3b, XMN4a, XMN4b
- io-boundary bs_dcvsl_xor2_1, double: XMN3a, XMN3b, XMN4a, XMN4b, XMN5a, XMN5b, XMN6a, XMN6b
- io-boundary bs_dfrtp_1, half: XCKN_MP, XCKP_MN, XMIN_MP1, XMIN_MP2, XMIN_MN2, XMIN_MN1, XMFW_MN, XMFW_MP, XMFB_MPY, XMFB_MPC, XMFB_MNC, XMFB_MNY, XMFB_MNR, XSIN_MN1, XSFW_MN, XSFW_MP, XSFB_MPB, XSFB_MNC, XSFB_MNB, XSFB_MNR
- io-boundary bs_dfrtp_1, double: XCKN_MN, XCKN_MP, XCKP_MN, XCKP_MP, XMIN_MP1, XMIN_MP2, XMIN_MN2, XMIN_MN1, XMFW_MN, XMFW_MP, XMFB_MPY, XMFB_MPR, XMFB_MPC, XMFB_MNC, XMFB_MNY, XMFB_MNR, XSIN_MP1, XSIN_MP2, XSIN_MN2, XSIN_MN1, XSFW_MN, XSFW_MP, XSFB_MPB, XSFB_MPC, XSFB_MNC, XSFB_MNB, XSFB_MNR
- io-boundary bs_lcff_cpn_1, half: XP1, XN1a, XN3a, XN7a, XN5a, XN1b, XN3b, XN7b, XN5b, XP2, XN4a, XN6a, XN2a, XN4b, XN6b, XN2b, XN4c, XN6c, XN2c, XI1_MN, XI1_MPa, XI1_MPb, XCK1_MN, XCK1_MP, XCK2_MN, XCK2_MP, XCK3_MN, XCK3_MP, XI3_MP, XI4_MN, XI4_MP
- io-boundary bs_lcff_cpn_1, double: XP1, XN1a, XN3a, XN7a, XN5a, XN1b, XN3b, XN7b, XN5b, XP2, XN4a, XN6a, XN2a, XN4b, XN6b, XN2b, XN4c, XN6c, XN2c, XI1_MN, XI1_MPa, XI1_MPb, XCK1_MN, XCK1_MP, XCK2_MN, XCK2_MP, XCK3_MN, XCK3_MP, XI2_MN, XI2_MP, XI4_MN, XI4_MP
- io-boundary bs_lcff_cpn_2, half: XP1, XN1a, XN3a, XN7a, XN5a, XN1b, XN3b, XN7b, XN5b, XP2, XN4a, XN6a, XN2a, XN4b, XN6b, XN2b, XN4c, XN6c, XN2c, XI1_MN, XI1_MPa, XI1_MPb, XCK1_MN, XCK1_MP, XCK2_MN, XCK2_MP, XCK3_MN, XCK3_MP, XI3_MP, XI4_MN, XI4_MP
- io-boundary bs_lcff_cpn_2, double: XP1, XN1a, XN3a, XN7a, XN5a, XN1b, XN3b, XN7b, XN5b, XP2, XN4a, XN6a, XN2a, XN4b, XN6b, XN2b, XN4c, XN6c, XN2c, XI1_MN, XI1_MPa, XI1_MPb, XCK1_MN, XCK1_MP, XCK2_MN, XCK2_MP, XCK3_MN, XCK3_MP, XI2_MN, XI2_MP, XI4_MN, XI4_MP, XI5_MN
- io-boundary bs_lcff_phl_1, half: XCK0_MN, XCK0_MP, XCK1_MNB, XCK1_MPA, XCK1_MPB, XCK2_MN, XCK2_MP, XCK3_MNA, XCK3_MNB, XCK3_MPA, XCK3_MPB, XI1_MPa, XI1_MPb, XI1_MPc, XI1_MPd, XN1, XN3a, XN2a, XN3b, XN2b, XN3c, XN2c, XI2_MP, XI3_MN, XI4_MN
- io-boundary bs_lcff_phl_1, double: XCK0_MN, XCK0_MP, XCK1_MNAa, XCK1_MNAb, XCK1_MNB, XCK1_MPB, XCK2_MN, XCK2_MP, XCK3_MNA, XCK3_MNB, XCK3_MPA, XCK3_MPB, XI1_MN, XI1_MPa, XI1_MPb, XI1_MPc, XI1_MPd, XN1, XN3a, XN2a, XN3b, XN2b, XN3c, XN2c, XI2_MP, XI3_MN, XI3_MP, XI4_MN, XI4_MP
- io-boundary bs_lcff_slls_1, half: XI1_MN, XI1_MPa, XI1_MPb, XTG1_MN, XTG1_MP, XTG2_MN, XTG2_MP, XMI1_MN, XMI1_MPa, XMI1_MPb, XMI2_MN, XMI2_MPa, XMI2_MPb, XN1a, XN1b, XN1c, XN2a, XN2b, XN2c, XN3a, XN3b, XN3c, XP1, XN4, XN5
- io-boundary bs_lcff_slls_1, double: XI1_MN, XI1_MPa, XI1_MPb, XTG1_MN, XTG1_MP, XTG2_MN, XTG2_MP, XMI1_MN, XMI1_MPa, XMI1_MPb, XMI2_MN, XMI2_MPa, XMI2_MPb, XN1a, XN1b, XN1c, XN2a, XN2b, XN2c, XN3a, XN3b, XN3c, XN4, XN5, XI2_MP
- io-boundary bs_lsbuf_dcvsl_1, half: XMN2a, XMN2b
- io-boundary bs_lsbuf_dcvsl_1, double: XMN1a, XMN1b, XMN2a, XMN2b
- io-boundary bs_lsbuf_dcvsl_4, half: XMN2a, XMN2b
- io-boundary bs_lsbuf_dcvsl_4, double: XMN1a, XMN1b, XMN2a, XMN2b
- io-boundary bs_lsbufiso_1, half: XMN2a, XMN2b
- io-boundary bs_lsbufiso_1, double: XMN1a, XMN1b, XMN2a, XMN2b

In all: half 249/502 caught, double 157/502 caught.
Run: 96 s with 6 jobs.
