`timescale 1ns/1ps

module tb_adder4;

    // From the tt_027C datasheets, EN of stage 0 rises again 1.51 ns after
    // AO falls, hs_1 takes 0.47 ns from its input to AO, and the last stage
    // precharges within 0.52 ns (0.74 ns at ss_125C).
    parameter integer SETS = 16;
    parameter integer SEED = 7;
    parameter real SKEW = 1.0;
    parameter real WITHDRAW = 1.3;
    parameter real ACK_DELAY = 0.5;
    parameter real ACK_LOW = 0.8;
    parameter real STALL = 40.0;

    reg [3:0] A, A_N, B, B_N;
    reg CIN, CIN_N, ACK, RESET;
    wire AO, COUT, COUT_N;
    wire [3:0] S, S_N;

    omdcvs_adder4 dut (.CIN(CIN), .CIN_N(CIN_N), .ACK(ACK), .RESET(RESET),
        .A0(A[0]), .A0_N(A_N[0]), .B0(B[0]), .B0_N(B_N[0]), .A1(A[1]), .A1_N(A_N[1]), .B1(B[1]), .B1_N(B_N[1]),
        .A2(A[2]), .A2_N(A_N[2]), .B2(B[2]), .B2_N(B_N[2]), .A3(A[3]), .A3_N(A_N[3]), .B3(B[3]), .B3_N(B_N[3]),
        .AO(AO), .COUT(COUT), .COUT_N(COUT_N), .S0(S[0]), .S0_N(S_N[0]), .S1(S[1]), .S1_N(S_N[1]),
        .S2(S[2]), .S2_N(S_N[2]), .S3(S[3]), .S3_N(S_N[3]));

    reg [8:0] operands [0:SETS-1];
    reg [4:0] results [0:SETS-1];
    integer delivered [0:4];
    integer seed, n, lane, failures;
    real progress;

    task fail(input [8*80-1:0] why);
        begin
            $display("FAIL %0s at %0t ps", why, $time);
            failures = failures + 1;
        end
    endtask

    // reset, then the producer
    initial begin
        seed = SEED;
        failures = 0;
        for (n = 0; n < SETS; n = n + 1)
            operands[n] = $random(seed);
        for (lane = 0; lane < 5; lane = lane + 1)
            delivered[lane] = 0;
        {A, A_N, B, B_N, CIN, CIN_N} = 0;
        ACK = 0;
        RESET = 1;
        #10 RESET = 0;
        #5 ACK = 1;
        for (n = 0; n < SETS; n = n + 1) begin
            wait (AO === 1'b1);
            {A, B} = {operands[n][3:0], operands[n][7:4]};
            {A_N, B_N} = ~{operands[n][3:0], operands[n][7:4]};
            #(SKEW);
            {CIN, CIN_N} = {operands[n][8], ~operands[n][8]};
            wait (AO === 1'b0);
            #(WITHDRAW);
            {A, A_N, B, B_N, CIN, CIN_N} = 0;
        end
    end

    // results, bit by bit, and the consumer's acknowledge
    task deliver(input integer index, input value);
        begin
            if (delivered[index] >= SETS)
                fail("a result delivered twice");
            else
                results[delivered[index]][index] = value;
            delivered[index] = delivered[index] + 1;
            progress = $realtime;
        end
    endtask

    always @(posedge S[0]) deliver(0, 1'b1);
    always @(posedge S_N[0]) deliver(0, 1'b0);
    always @(posedge S[1]) deliver(1, 1'b1);
    always @(posedge S_N[1]) deliver(1, 1'b0);
    always @(posedge S[2]) deliver(2, 1'b1);
    always @(posedge S_N[2]) deliver(2, 1'b0);
    always @(posedge S[3]) deliver(3, 1'b1);
    always @(posedge S_N[3]) deliver(3, 1'b0);
    always @(posedge COUT) deliver(4, 1'b1);
    always @(posedge COUT_N) deliver(4, 1'b0);

    always @(delivered[3] or delivered[4]) begin
        if (delivered[3] == delivered[4] && delivered[3] > 0 && ACK === 1'b1) begin
            #(ACK_DELAY) ACK = 0;
            #(ACK_LOW) ACK = 1;
        end
    end

    // the end: every set delivered once and right, or a stall
    initial begin
        progress = 0;
        forever begin
            #1;
            if (delivered[0] == SETS && delivered[1] == SETS && delivered[2] == SETS && delivered[3] == SETS
                    && delivered[4] == SETS && $realtime > progress + 5) begin
                for (n = 0; n < SETS; n = n + 1)
                    if (results[n] !== operands[n][3:0] + operands[n][7:4] + operands[n][8]) begin
                        $display("FAIL set %0d: %0d + %0d + %0d gave %0d", n, operands[n][3:0], operands[n][7:4],
                            operands[n][8], results[n]);
                        failures = failures + 1;
                    end
                if (failures == 0)
                    $display("PASS %0d sets", SETS);
                $finish;
            end
            if ($realtime > progress + STALL && $realtime > 20) begin
                $display("FAIL stalled with %0d %0d %0d %0d %0d results delivered", delivered[0], delivered[1],
                    delivered[2], delivered[3], delivered[4]);
                $finish;
            end
        end
    end
endmodule
