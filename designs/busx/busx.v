// busx: a 32-bit bus crossing from a low-voltage domain (VDDL) into this block's VDDH domain.
//
// The low-domain sender drives clk_l, data_l, valid_l, irq_l and mode_l at VDDL swing; nothing but a
// level-converting input (LCFF D/CLK, level-shifter A) ever sees them (ports named *_l).
// Everything else runs at VDDH:
//   - capture: every clk_l edge the level-converting flip-flops take data_l and valid_l
//     (CPN, PHL and SLLS flip-flops, VDDL straps over them); their Q is VDDH.
//   - parity: even parity of the captured word with a tree of DCVSL XOR2 (dual rail: each bit and
//     its complement, X / X_N passed on as a pair).
//   - handshake: a one-entry holding register (bs_dfrtp_1, reset rst_n). load = valid & !full;
//     full stays set until the consumer pulses take_h. ready_h = !full goes back to the sender.
//   - the holding register's enable is a DCVSL MUX2 per bit (keep or load).
//   - mode_l[2:0] is a triplicated static setting, level-shifted and voted by a DCVSL MAJ3; it
//     selects even (0) or odd (1) parity on parity_h through one more DCVSL MUX2.
//   - irq_l is asynchronous: a level shifter with isolation (SLEEP = iso_h) blocks it while the
//     low domain is off.
//   - id_h is a constant block ID from a tie cell; the outputs are buffered.
// Every cell is instantiated here by hand (the library's logic is dual-rail DCVSL, which synthesis
// cannot map); Yosys only reads and flattens it. The VDDH flops run on clk_h, the level-shifted clk_l,
// through a clock tree.
//
// Naming rule used by the flow: instances this file places by hand are named u_*; the flow keeps
// them as written (no resizing, no removal), and the nets of the *_l ports are left unbuffered.
`default_nettype none
module busx (
    input  wire        clk_l,     // VDDL domain
    input  wire [31:0] data_l,    // VDDL domain
    input  wire        valid_l,   // VDDL domain
    input  wire        irq_l,     // VDDL domain, asynchronous
    input  wire [2:0]  mode_l,    // VDDL domain, static, triplicated
    input  wire        rst_n,     // VDDH domain, active-low reset
    input  wire        take_h,    // VDDH domain, consumer takes the word
    input  wire        iso_h,     // VDDH domain, isolate irq while the low domain is off
    output wire [31:0] data_h,
    output wire        valid_h,
    output wire        parity_h,
    output wire        ready_h,
    output wire        irq_h,
    output wire [1:0]  id_h
);
    // ---- clock into VDDH
    // The VDDH flops take the same rising edge as the LCFFs, through the level shifter and a
    // clock tree; the DCVSL mux between an LCFF and the register is slower than that delay, and the
    // flow adds hold buffers where it is not (at tt and ss).
    wire clk_h;
    bs_lsbuf_dcvsl_4 u_clk_ls (.A(clk_l), .X(clk_h));

    // ---- capture at the boundary: level-converting flip-flops on clk_l
    wire [31:0] d_c;
    wire v_c;
    genvar i;
    generate
        for (i = 0; i < 32; i = i + 1) begin : cap
            if (i < 8) begin : phl
                bs_lcff_phl_1 u_ff (.CLK(clk_l), .D(data_l[i]), .Q(d_c[i]));
            end else if (i < 16) begin : slls
                bs_lcff_slls_1 u_ff (.CLK(clk_l), .D(data_l[i]), .Q(d_c[i]));
            end else begin : cpn
                bs_lcff_cpn_1 u_ff (.CLK(clk_l), .D(data_l[i]), .Q(d_c[i]));
            end
        end
    endgenerate
    bs_lcff_cpn_2 u_valid_ff (.CLK(clk_l), .D(valid_l), .Q(v_c));

    // ---- even parity of the captured word: DCVSL XOR2 tree, dual rail
    // level 0 holds the 32 captured bits, each later level halves the count.
    wire [62:0] px, px_n;
    assign px[31:0] = d_c;
    generate
        for (i = 0; i < 32; i = i + 1) begin : rail
            bs_inv_1 u_inv (.A(d_c[i]), .Y(px_n[i]));
        end
        for (i = 0; i < 31; i = i + 1) begin : par
            bs_dcvsl_xor2_1 u_xor (.A(px[2*i]), .A_N(px_n[2*i]), .B(px[2*i+1]), .B_N(px_n[2*i+1]),
                                   .X(px[32+i]), .X_N(px_n[32+i]));
        end
    endgenerate
    wire p = px[62];
    wire p_n = px_n[62];

    // ---- handshake: load = valid & !full; full' = load | (full & !take)
    wire full, load, load_n, keep, keep_n, full_d, full_d_n;
    wire full_n, v_c_n, take_n;
    bs_inv_1 u_full_inv (.A(full), .Y(full_n));
    bs_inv_1 u_valid_inv (.A(v_c), .Y(v_c_n));
    bs_inv_1 u_take_inv (.A(take_h), .Y(take_n));
    bs_dcvsl_nand2_1 u_load (.A(v_c), .A_N(v_c_n), .B(full_n), .B_N(full), .X(load_n), .X_N(load));
    bs_dcvsl_nand2_1 u_keep (.A(full), .A_N(full_n), .B(take_n), .B_N(take_h), .X(keep_n), .X_N(keep));
    bs_dcvsl_nand2_1 u_next (.A(load_n), .A_N(load), .B(keep_n), .B_N(keep), .X(full_d), .X_N(full_d_n));
    bs_dfrtp_1 u_full (.CLK(clk_h), .D(full_d), .RESET_B(rst_n), .Q(full));

    // ---- holding register: 32 data bits and the parity bit, loaded when load = 1
    wire [32:0] hold_d = {p, d_c};
    wire [32:0] hold_dn = {p_n, px_n[31:0]};
    wire [32:0] q, q_n, q_next;
    generate
        for (i = 0; i < 33; i = i + 1) begin : hold
            wire unused_n;
            bs_inv_1 u_inv (.A(q[i]), .Y(q_n[i]));
            bs_dcvsl_mux2_1 u_mux (.A0(q[i]), .A0_N(q_n[i]), .A1(hold_d[i]), .A1_N(hold_dn[i]),
                                   .S(load), .S_N(load_n), .X(q_next[i]), .X_N(unused_n));
            bs_dfrtp_1 u_ff (.CLK(clk_h), .D(q_next[i]), .RESET_B(rst_n), .Q(q[i]));
        end
        for (i = 0; i < 32; i = i + 1) begin : obuf
            bs_buf_2 u_buf (.A(q[i]), .X(data_h[i]));
        end
    endgenerate

    // ---- parity sense: majority of the three level-shifted mode copies, 1 = odd parity
    wire [2:0] mode_h;
    wire [2:0] mode_hn;
    bs_inv_1 u_mode_inv0 (.A(mode_h[0]), .Y(mode_hn[0]));
    bs_inv_1 u_mode_inv1 (.A(mode_h[1]), .Y(mode_hn[1]));
    bs_inv_1 u_mode_inv2 (.A(mode_h[2]), .Y(mode_hn[2]));
    wire odd, odd_n, par_out, par_out_n;
    bs_lsbuf_dcvsl_1 u_mode_ls0 (.A(mode_l[0]), .X(mode_h[0]));
    bs_lsbuf_dcvsl_1 u_mode_ls1 (.A(mode_l[1]), .X(mode_h[1]));
    bs_lsbuf_dcvsl_1 u_mode_ls2 (.A(mode_l[2]), .X(mode_h[2]));
    bs_dcvsl_maj3_1 u_vote (.A(mode_h[0]), .A_N(mode_hn[0]), .B(mode_h[1]), .B_N(mode_hn[1]),
                            .C(mode_h[2]), .C_N(mode_hn[2]), .X(odd), .X_N(odd_n));
    bs_dcvsl_mux2_1 u_psel (.A0(q[32]), .A0_N(q_n[32]), .A1(q_n[32]), .A1_N(q[32]),
                            .S(odd), .S_N(odd_n), .X(par_out), .X_N(par_out_n));
    bs_buf_2 u_pbuf (.A(par_out), .X(parity_h));

    // ---- handshake outputs
    bs_buf_8 u_vbuf (.A(full), .X(valid_h));
    bs_inv_4 u_rbuf (.A(full), .Y(ready_h));

    // ---- asynchronous interrupt with isolation
    wire irq_iso;
    bs_lsbufiso_1 u_irq_ls (.A(irq_l), .SLEEP(iso_h), .X(irq_iso));
    bs_buf_8 u_ibuf (.A(irq_iso), .X(irq_h));

    // ---- block ID (tie cell): id_h = 2'b01
    bs_conb_1 u_id (.HI(id_h[0]), .LO(id_h[1]));
endmodule
`default_nettype wire
