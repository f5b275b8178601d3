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
    output reg  [3:0] STATUS,
    output wire [1:0] REV
);

    wire       blocked = ~(EN & FAULT_N);
    wire [3:0] permit;
    reg  [3:0] hs_first, ls_first;
    reg  [3:0] hs, ls;

    // two-flop synchronisers of the requests, and the registered STATUS
    always @(posedge CLK or negedge RESET_N) begin
        if (!RESET_N) begin
            hs_first <= 4'b0;
            ls_first <= 4'b0;
            hs       <= 4'b0;
            ls       <= 4'b0;
            STATUS   <= 4'b0;
        end else begin
            hs_first <= HS_IN;
            ls_first <= LS_IN;
            hs       <= hs_first;
            ls       <= ls_first;
            STATUS   <= hs & ls;
        end
    end

    // EN and FAULT_N bypass the registers, so that a fault or a disable acts at once.
    // permit = !((hs & ls) | blocked) is one hv_aoi21_1 a channel, a form abc does not find
    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : channel
            hv_aoi21_1 gate (
                .A1(hs[i]),
                .A2(ls[i]),
                .B1(blocked),
                .Y (permit[i])
            );
        end
    endgenerate

    assign HS_ON  = hs & permit;
    assign LS_ON  = ls & permit;

    // die revision, read back by the driver's controller
    assign REV = 2'b10;

endmodule
