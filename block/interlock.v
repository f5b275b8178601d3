// cross-conduction interlock of a four-channel half-bridge gate driver

module interlock (
    input  wire       CLK,
    input  wire       RESET_N,
    input  wire [3:0] HS_IN,
    input  wire [3:0] LS_IN,
    input  wire       EN,
    input  wire       FAULT_N,
    output wire [3:0] HS_ON,
    output wire [3:0] LS_ON,
    output wire [3:0] STATUS,
    output wire [1:0] REV
);

    wire       blocked = ~(EN & FAULT_N);
    wire [3:0] hs_first, ls_first;
    wire [3:0] hs, ls;
    wire [3:0] permit;

    // hv_dfrbp_1 is instantiated by name, because Yosys cannot map a register to a cell that has no
    // Liberty yet. EN and FAULT_N bypass the registers, so that a fault or a disable acts at once.
    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : channel
            // two-flop synchronisers of the requests
            hv_dfrbp_1 hs_stage1 (.CLK(CLK), .D(HS_IN[i]),    .RESET_B(RESET_N), .Q(hs_first[i]), .Q_N());
            hv_dfrbp_1 hs_stage2 (.CLK(CLK), .D(hs_first[i]), .RESET_B(RESET_N), .Q(hs[i]),       .Q_N());
            hv_dfrbp_1 ls_stage1 (.CLK(CLK), .D(LS_IN[i]),    .RESET_B(RESET_N), .Q(ls_first[i]), .Q_N());
            hv_dfrbp_1 ls_stage2 (.CLK(CLK), .D(ls_first[i]), .RESET_B(RESET_N), .Q(ls[i]),       .Q_N());

            // permit = !((hs & ls) | blocked) is one hv_aoi21_1 a channel, a form abc does not find
            hv_aoi21_1 gate (
                .A1(hs[i]),
                .A2(ls[i]),
                .B1(blocked),
                .Y (permit[i])
            );

            hv_dfrbp_1 status (.CLK(CLK), .D(hs[i] & ls[i]), .RESET_B(RESET_N), .Q(STATUS[i]), .Q_N());
        end
    endgenerate

    assign HS_ON = hs & permit;
    assign LS_ON = ls & permit;

    // die revision, read back by the driver's controller
    assign REV = 2'b10;

endmodule
