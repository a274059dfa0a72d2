module kenola_align (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [10:0] raw,
    output logic [5:0]  d
);

    localparam logic [5:0] MID_CODE = 6'd30;

    // captures on the falling edge: stage 1 at t + 10, stage 3 at t + 20, flash at t + 30
    logic [1:0] stage1_fall;
    logic [1:0] stage3_fall;
    logic [2:0] flash_fall;

    always_ff @(negedge clk) begin
        stage1_fall <= raw[10:9];
        stage3_fall <= raw[6:5];
        flash_fall  <= raw[2:0];
    end

    // captures on the rising edge: stage 2 at t + 15, stage 4 at t + 25
    logic [1:0] stage1_rise, stage2_rise;
    logic [1:0] stage1_late, stage2_late, stage3_late, stage4_late;

    always_ff @(posedge clk) begin
        stage1_rise <= stage1_fall;
        stage2_rise <= raw[8:7];

        stage1_late <= stage1_rise;
        stage2_late <= stage2_rise;
        stage3_late <= stage3_fall;
        stage4_late <= raw[4:3];
    end

    // 1-bit-overlap sum
    // the stages' part 30 + 16 D1 + 8 D2 + 4 D3 + 2 D4 is even and spans 0 to 60, so it is kept
    // halved. the flash count is a full adder's sum and carry, so the half cycle from the flash
    // capture to d holds one incrementer and not a full addition. the code spans exactly 0 to
    // 63 and needs no clip. hi and lo both set count as D = 0, as hi - lo gives.
    logic [4:0] stage_half;
    logic       flash_sum, flash_carry;
    logic [5:0] code;

    assign stage_half = 5'd15
                      + {1'b0, stage1_late[1], 3'b0} - {1'b0, stage1_late[0], 3'b0}
                      + {2'b0, stage2_late[1], 2'b0} - {2'b0, stage2_late[0], 2'b0}
                      + {3'b0, stage3_late[1], 1'b0} - {3'b0, stage3_late[0], 1'b0}
                      + {4'b0, stage4_late[1]} - {4'b0, stage4_late[0]};

    assign flash_sum = ^flash_fall;
    assign flash_carry = (flash_fall[2] & flash_fall[1]) | (flash_fall[2] & flash_fall[0])
                       | (flash_fall[1] & flash_fall[0]);

    assign code = {stage_half + {4'b0, flash_carry}, flash_sum};

    // refill after reset
    // the captures are not reset, so d holds the mid code for the first three rising edges
    // that sample rst_n high. by then every bit in the sum was captured after reset ended.
    logic [1:0] fill;

    always_ff @(posedge clk) begin
        if (!rst_n)
            fill <= 2'd0;
        else if (fill != 2'd3)
            fill <= fill + 2'd1;
    end

    always_ff @(posedge clk) begin
        if (!rst_n || fill != 2'd3)
            d <= MID_CODE;
        else
            d <= code;
    end

endmodule
