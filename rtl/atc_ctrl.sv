// Loop logic of the FDC clock synthesiser.
`timescale 1ps/1fs

module atc_ctrl (
    input  logic               clk_ref,
    input  logic               rst_n,
    input  logic               start,
    input  logic               div_clk,
    input  logic               div_ld,
    input  logic        [18:0] therm,
    input  logic        [4:0]  nint,
    input  logic signed [7:0]  alpha,
    input  logic        [7:0]  kp,
    input  logic        [7:0]  ki,
    input  logic        [5:0]  band,
    input  logic        [6:0]  fine,
    input  logic               qnc_en,
    output logic        [4:0]  base,
    output logic        [3:0]  tail,
    output logic               div_rst_n,
    output logic               pre,
    output logic               fdc_on,
    output logic               clamp,
    output logic        [5:0]  icp,
    output logic        [5:0]  cb,
    output logic        [63:0] ft
);

    logic        [4:0] count;
    logic signed [2:0] y;
    logic signed [2:0] e_hat;
    logic        [4:0] nint_q;
    logic signed [7:0] alpha_q;
    logic signed [7:0] alpha_sample;
    logic signed [3:0] qnc;
    logic        [6:0] code;

    atc_decode decode (
        .therm (therm),
        .count (count),
        .y     (y),
        .e_hat (e_hat)
    );

    atc_seq seq (
        .clk_ref   (clk_ref),
        .rst_n     (rst_n),
        .start     (start),
        .div_clk   (div_clk),
        .div_rst_n (div_rst_n),
        .pre       (pre),
        .fdc_on    (fdc_on)
    );

    atc_modctl modctl (
        .div_ld       (div_ld),
        .div_clk      (div_clk),
        .div_rst_n    (div_rst_n),
        .y            (y),
        .nint         (nint),
        .alpha        (alpha),
        .base         (base),
        .tail         (tail),
        .nint_q       (nint_q),
        .alpha_q      (alpha_q),
        .alpha_sample (alpha_sample)
    );

    assign icp = {1'b0, nint_q};

    // fdc_on and alpha_sample come from flops on DIV, like the comparator
    // latches. They change one trail after a reference edge, at least 150 ps
    // and well before the next, so the reference-clock flops take them as
    // plain data.
    atc_qnc qnc_differentiator (
        .clk_ref    (clk_ref),
        .rst_n      (rst_n),
        .run        (fdc_on),
        .qnc_en     (qnc_en),
        .e_hat      (e_hat),
        .correction (qnc)
    );

    atc_filter filter (
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .run         (fdc_on),
        .y           (y),
        .alpha       (alpha_sample),
        .qnc         (qnc),
        .kp          (kp),
        .ki          (ki),
        .fine_preset (fine),
        .band_preset (band),
        .ft          (ft),
        .cb          (cb),
        .code        (code),
        .clamp       (clamp)
    );

endmodule
