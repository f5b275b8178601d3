// cross-conduction interlock of a four-channel half-bridge gate driver

module interlock (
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
    wire [3:0] permit;

    // permit = !((HS_IN & LS_IN) | blocked) is one hv_aoi21_1 a channel, a form abc does not find
    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : channel
            hv_aoi21_1 gate (
                .A1(HS_IN[i]),
                .A2(LS_IN[i]),
                .B1(blocked),
                .Y (permit[i])
            );
        end
    endgenerate

    assign HS_ON  = HS_IN & permit;
    assign LS_ON  = LS_IN & permit;
    assign STATUS = HS_IN & LS_IN;

    // die revision, read back by the driver's controller
    assign REV = 2'b10;

endmodule
