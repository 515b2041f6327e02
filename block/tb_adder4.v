`timescale 1ns/1ps

module tb_adder4;

    // The producer and the consumer work at the limits of the port table,
    // which the test passes in from doc/results/ports.txt. SKEW spreads
    // the arrival of the operands before CIN, which comes last.
    parameter integer SETS = 32;
    parameter integer SEED = 7;
    parameter real SKEW = 0.5;
    parameter real WITHDRAW = 0.0;
    parameter real ACK_DELAY = 0.0;
    parameter real ACK_LOW = 0.0;
    parameter real RESET_TIME = 0.0;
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
    integer seed, n, pair, step, next, elapsed, received, failures, skew;
    reg [7:0] applied;
    integer arrival [0:7];
    real progress;
    wire [4:0] high = {COUT, S};
    wire [4:0] low = {COUT_N, S_N};

    task fail(input [8*80-1:0] why);
        begin
            $display("FAIL %0s at %0t ps", why, $time);
            failures = failures + 1;
        end
    endtask

    task check;
        begin
            if (RESET_TIME <= 0.0 || WITHDRAW <= 0.0 || ACK_LOW <= 0.0 || ACK_DELAY < 0.0) begin
                $display("FAIL the port figures were not given");
                $finish;
            end
        end
    endtask

    // reset, then the producer
    initial begin
        check;
        seed = SEED;
        failures = 0;
        received = 0;
        progress = 0;
        skew = 1000 * SKEW;
        for (n = 0; n < SETS; n = n + 1)
            operands[n] = $random(seed);
        {A, A_N, B, B_N, CIN, CIN_N} = 0;
        ACK = 0;
        RESET = 1;
        #(RESET_TIME) RESET = 0;
        ACK = 1;
        for (n = 0; n < SETS; n = n + 1) begin
            wait (AO === 1'b1);

            // one operand pair arrives with CIN, the others at random before it
            for (pair = 0; pair < 8; pair = pair + 1)
                arrival[pair] = {$random(seed)} % (skew + 1);
            arrival[n % 8] = skew;
            elapsed = 0;
            applied = 0;
            for (step = 0; step < 8; step = step + 1) begin
                next = -1;
                for (pair = 0; pair < 8; pair = pair + 1)
                    if (!applied[pair] && (next < 0 || arrival[pair] < arrival[next]))
                        next = pair;
                #((arrival[next] - elapsed) / 1000.0);
                elapsed = arrival[next];
                applied[next] = 1'b1;
                present(next);
            end
            #((skew - elapsed) / 1000.0);
            {CIN, CIN_N} = {operands[n][8], ~operands[n][8]};
            wait (AO === 1'b0);
            #(WITHDRAW);
            {A, A_N, B, B_N, CIN, CIN_N} = 0;
        end
    end

    task present(input integer which);
        begin
            if (which < 4) begin
                A[which] = operands[n][which];
                A_N[which] = ~operands[n][which];
            end else begin
                B[which - 4] = operands[n][which];
                B_N[which - 4] = ~operands[n][which];
            end
        end
    endtask

    // The consumer takes a result once every pair is valid, drops ACK the
    // stated time after the last rail, and raises it again the stated time
    // later. A result that comes again after the set's ACK is the same sum
    // delivered twice.
    always @(high or low) begin
        if (|(high & low))
            fail("both rails of a result high");
        if ((high | low) === 5'b11111 && ACK === 1'b1 && !RESET) begin
            if (received >= SETS)
                fail("a result delivered after the last set");
            else if ({COUT, S} !== operands[received][3:0] + operands[received][7:4] + operands[received][8]) begin
                $display("FAIL set %0d: %0d + %0d + %0d gave %0d", received, operands[received][3:0],
                    operands[received][7:4], operands[received][8], {COUT, S});
                failures = failures + 1;
            end
            received = received + 1;
            progress = $realtime;
            #(ACK_DELAY) ACK = 0;
            #(ACK_LOW) ACK = 1;
        end
    end

    // the end: every set delivered once and right, or a stall
    initial begin
        forever begin
            #1;
            if (received >= SETS && $realtime > progress + STALL) begin
                if (failures == 0)
                    $display("PASS %0d sets", SETS);
                $finish;
            end
            if (received < SETS && $realtime > progress + STALL && $realtime > RESET_TIME + STALL) begin
                $display("FAIL stalled after %0d of %0d sets", received, SETS);
                $finish;
            end
        end
    end
endmodule
