// written by tclsh block/generate.tcl from omdcvs__tt_027C.lib, omdcvs__ss_125C.lib, omdcvs__ff_125C.lib, omdcvs__ff_n40C.lib, omdcvs__ss_n40C.lib
// load of every driven net in fF, each pin that it drives at its largest capacitance
// in the Liberty files with 0.35 fF of wire, and its driver's least max_capacitance
// net                load  limit  driver
// AO                 7.30   6.40  hs0/AO
// COUT               7.30  10.00  adder3/COUT
// COUT_N             7.30  10.00  adder3/COUT_N
// S0                 7.30  10.00  buffer3_sum0/SUM
// S0_N               7.30  10.00  buffer3_sum0/SUM_N
// S1                 7.30  10.00  buffer3_sum1/SUM
// S1_N               7.30  10.00  buffer3_sum1/SUM_N
// S2                 7.30  10.00  buffer3_sum2/SUM
// S2_N               7.30  10.00  buffer3_sum2/SUM_N
// S3                 7.30  10.00  adder3/SUM
// S3_N               7.30  10.00  adder3/SUM_N
// ao1                2.46   6.40  hs1/AO
// ao2                2.46   6.40  hs2/AO
// ao3                2.46   6.40  hs3/AO
// ao_n1             17.21  16.70  ao_inv1/Y
// ao_n2             14.75  16.70  ao_inv2/Y
// ao_n3             12.29  16.70  ao_inv3/Y
// en0               15.76  16.70  en_inv0/Y
// en0_a1            13.74  16.70  en_inv0_a1/Y
// en0_a2            13.74  16.70  en_inv0_a2/Y
// en0_a3            13.74  16.70  en_inv0_a3/Y
// en0_b1            13.74  16.70  en_inv0_b1/Y
// en0_b2            13.74  16.70  en_inv0_b2/Y
// en0_b3            13.74  16.70  en_inv0_b3/Y
// en1               15.76  16.70  en_inv1/Y
// en1_a2            13.74  16.70  en_inv1_a2/Y
// en1_a3            13.74  16.70  en_inv1_a3/Y
// en1_b2            13.74  16.70  en_inv1_b2/Y
// en1_b3            13.74  16.70  en_inv1_b3/Y
// en1_sum0          13.74  16.70  en_inv1_sum0/Y
// en2               15.76  16.70  en_inv2/Y
// en2_a3            13.74  16.70  en_inv2_a3/Y
// en2_b3            13.74  16.70  en_inv2_b3/Y
// en2_sum0          13.74  16.70  en_inv2_sum0/Y
// en2_sum1          13.74  16.70  en_inv2_sum1/Y
// reset0             4.77  16.70  reset_buf0/Y
// reset1             4.77  16.70  reset_buf1/Y
// reset2             4.77  16.70  reset_buf2/Y
// reset3             2.31  16.70  reset_buf3/Y
// reset_n0           2.46  16.70  reset_inv0/Y
// reset_n1           2.46  16.70  reset_inv1/Y
// reset_n2           2.46  16.70  reset_inv2/Y
// reset_n3           2.46  16.70  reset_inv3/Y
// stage1_a1          5.03  10.00  buffer0_a1/SUM
// stage1_a1_n        5.99  10.00  buffer0_a1/SUM_N
// stage1_a2         16.97  10.00  buffer0_a2/SUM
// stage1_a2_n       18.82  10.00  buffer0_a2/SUM_N
// stage1_a3         16.97  10.00  buffer0_a3/SUM
// stage1_a3_n       18.82  10.00  buffer0_a3/SUM_N
// stage1_b1          6.90  10.00  buffer0_b1/SUM
// stage1_b1_n        7.30  10.00  buffer0_b1/SUM_N
// stage1_b2         16.97  10.00  buffer0_b2/SUM
// stage1_b2_n       18.82  10.00  buffer0_b2/SUM_N
// stage1_b3         16.97  10.00  buffer0_b3/SUM
// stage1_b3_n       18.82  10.00  buffer0_b3/SUM_N
// stage1_carry       5.04  10.00  adder0/COUT
// stage1_carry_n     5.53  10.00  adder0/COUT_N
// stage1_sum0       18.41  10.00  adder0/SUM
// stage1_sum0_n     20.37  10.00  adder0/SUM_N
// stage2_a2          5.03  10.00  buffer1_a2/SUM
// stage2_a2_n        5.99  10.00  buffer1_a2/SUM_N
// stage2_a3         16.97  10.00  buffer1_a3/SUM
// stage2_a3_n       18.82  10.00  buffer1_a3/SUM_N
// stage2_b2          6.90  10.00  buffer1_b2/SUM
// stage2_b2_n        7.30  10.00  buffer1_b2/SUM_N
// stage2_b3         16.97  10.00  buffer1_b3/SUM
// stage2_b3_n       18.82  10.00  buffer1_b3/SUM_N
// stage2_carry       5.04  10.00  adder1/COUT
// stage2_carry_n     5.53  10.00  adder1/COUT_N
// stage2_sum0       18.41  10.00  buffer1_sum0/SUM
// stage2_sum0_n     20.37  10.00  buffer1_sum0/SUM_N
// stage2_sum1       16.97  10.00  adder1/SUM
// stage2_sum1_n     18.82  10.00  adder1/SUM_N
// stage3_a3          5.03  10.00  buffer2_a3/SUM
// stage3_a3_n        5.99  10.00  buffer2_a3/SUM_N
// stage3_b3          6.90  10.00  buffer2_b3/SUM
// stage3_b3_n        7.30  10.00  buffer2_b3/SUM_N
// stage3_carry       5.04  10.00  adder2/COUT
// stage3_carry_n     5.53  10.00  adder2/COUT_N
// stage3_sum0       18.41  10.00  buffer2_sum0/SUM
// stage3_sum0_n     20.37  10.00  buffer2_sum0/SUM_N
// stage3_sum1       16.97  10.00  buffer2_sum1/SUM
// stage3_sum1_n     18.82  10.00  buffer2_sum1/SUM_N
// stage3_sum2       16.97  10.00  adder2/SUM
// stage3_sum2_n     18.82  10.00  adder2/SUM_N
// hs1 watches sum0, 0.4828 ns from EN
// hs2 watches sum0, 0.4828 ns from EN
// hs3 watches sum0, 0.4828 ns from EN
module omdcvs_adder4 (CIN, CIN_N, ACK, RESET, A0, A0_N, B0, B0_N, A1, A1_N, B1, B1_N, A2, A2_N, B2, B2_N, A3, A3_N, B3, B3_N, AO, COUT, COUT_N, S0, S0_N, S1, S1_N, S2, S2_N, S3, S3_N, VPWR, VGND);
    input CIN;
    input CIN_N;
    input ACK;
    input RESET;
    input A0;
    input A0_N;
    input B0;
    input B0_N;
    input A1;
    input A1_N;
    input B1;
    input B1_N;
    input A2;
    input A2_N;
    input B2;
    input B2_N;
    input A3;
    input A3_N;
    input B3;
    input B3_N;
    output AO;
    output COUT;
    output COUT_N;
    output S0;
    output S0_N;
    output S1;
    output S1_N;
    output S2;
    output S2_N;
    output S3;
    output S3_N;
    inout VPWR;
    inout VGND;
    wire stage1_sum0;
    wire stage1_sum0_n;
    wire stage1_carry;
    wire stage1_carry_n;
    wire en0;
    wire reset0;
    wire reset_n0;
    wire stage1_a1;
    wire stage1_a1_n;
    wire en0_a1;
    wire stage1_b1;
    wire stage1_b1_n;
    wire en0_b1;
    wire stage1_a2;
    wire stage1_a2_n;
    wire en0_a2;
    wire stage1_b2;
    wire stage1_b2_n;
    wire en0_b2;
    wire stage1_a3;
    wire stage1_a3_n;
    wire en0_a3;
    wire stage1_b3;
    wire stage1_b3_n;
    wire en0_b3;
    wire ao_n1;
    wire stage2_sum1;
    wire stage2_sum1_n;
    wire stage2_carry;
    wire stage2_carry_n;
    wire en1;
    wire ao1;
    wire reset1;
    wire reset_n1;
    wire stage2_sum0;
    wire stage2_sum0_n;
    wire en1_sum0;
    wire stage2_a2;
    wire stage2_a2_n;
    wire en1_a2;
    wire stage2_b2;
    wire stage2_b2_n;
    wire en1_b2;
    wire stage2_a3;
    wire stage2_a3_n;
    wire en1_a3;
    wire stage2_b3;
    wire stage2_b3_n;
    wire en1_b3;
    wire ao_n2;
    wire stage3_sum2;
    wire stage3_sum2_n;
    wire stage3_carry;
    wire stage3_carry_n;
    wire en2;
    wire ao2;
    wire reset2;
    wire reset_n2;
    wire stage3_sum0;
    wire stage3_sum0_n;
    wire en2_sum0;
    wire stage3_sum1;
    wire stage3_sum1_n;
    wire en2_sum1;
    wire stage3_a3;
    wire stage3_a3_n;
    wire en2_a3;
    wire stage3_b3;
    wire stage3_b3_n;
    wire en2_b3;
    wire ao_n3;
    wire ao3;
    wire reset3;
    wire reset_n3;

    // stage 0
    omdcvs_fa_1 adder0 (.A(A0), .A_N(A0_N), .B(B0), .B_N(B0_N), .CIN(CIN), .CIN_N(CIN_N), .EN(en0),
        .SUM(stage1_sum0), .SUM_N(stage1_sum0_n), .COUT(stage1_carry), .COUT_N(stage1_carry_n));
    omdcvs_hs_1 hs0 (.I(CIN), .I_N(CIN_N), .EN(en0), .RESET(reset0), .AO(AO));
    omdcvs_fa_1 buffer0_a1 (.A(A1), .A_N(A1_N), .B(A1), .B_N(A1_N), .CIN(A1), .CIN_N(A1_N), .EN(en0_a1),
        .SUM(stage1_a1), .SUM_N(stage1_a1_n), .COUT(), .COUT_N());
    omdcvs_fa_1 buffer0_b1 (.A(B1), .A_N(B1_N), .B(B1), .B_N(B1_N), .CIN(B1), .CIN_N(B1_N), .EN(en0_b1),
        .SUM(stage1_b1), .SUM_N(stage1_b1_n), .COUT(), .COUT_N());
    omdcvs_fa_1 buffer0_a2 (.A(A2), .A_N(A2_N), .B(A2), .B_N(A2_N), .CIN(A2), .CIN_N(A2_N), .EN(en0_a2),
        .SUM(stage1_a2), .SUM_N(stage1_a2_n), .COUT(), .COUT_N());
    omdcvs_fa_1 buffer0_b2 (.A(B2), .A_N(B2_N), .B(B2), .B_N(B2_N), .CIN(B2), .CIN_N(B2_N), .EN(en0_b2),
        .SUM(stage1_b2), .SUM_N(stage1_b2_n), .COUT(), .COUT_N());
    omdcvs_fa_1 buffer0_a3 (.A(A3), .A_N(A3_N), .B(A3), .B_N(A3_N), .CIN(A3), .CIN_N(A3_N), .EN(en0_a3),
        .SUM(stage1_a3), .SUM_N(stage1_a3_n), .COUT(), .COUT_N());
    omdcvs_fa_1 buffer0_b3 (.A(B3), .A_N(B3_N), .B(B3), .B_N(B3_N), .CIN(B3), .CIN_N(B3_N), .EN(en0_b3),
        .SUM(stage1_b3), .SUM_N(stage1_b3_n), .COUT(), .COUT_N());
    omdcvs_inv_1 ao_inv1 (.A(ao1), .Y(ao_n1));
    omdcvs_inv_1 en_inv0 (.A(ao_n1), .Y(en0));
    omdcvs_inv_1 en_inv0_a1 (.A(ao_n1), .Y(en0_a1));
    omdcvs_inv_1 en_inv0_b1 (.A(ao_n1), .Y(en0_b1));
    omdcvs_inv_1 en_inv0_a2 (.A(ao_n1), .Y(en0_a2));
    omdcvs_inv_1 en_inv0_b2 (.A(ao_n1), .Y(en0_b2));
    omdcvs_inv_1 en_inv0_a3 (.A(ao_n1), .Y(en0_a3));
    omdcvs_inv_1 en_inv0_b3 (.A(ao_n1), .Y(en0_b3));
    omdcvs_inv_1 reset_inv0 (.A(RESET), .Y(reset_n0));
    omdcvs_inv_1 reset_buf0 (.A(reset_n0), .Y(reset0));

    // stage 1
    omdcvs_fa_1 adder1 (.A(stage1_a1), .A_N(stage1_a1_n), .B(stage1_b1), .B_N(stage1_b1_n), .CIN(stage1_carry), .CIN_N(stage1_carry_n), .EN(en1),
        .SUM(stage2_sum1), .SUM_N(stage2_sum1_n), .COUT(stage2_carry), .COUT_N(stage2_carry_n));
    omdcvs_hs_1 hs1 (.I(stage1_sum0), .I_N(stage1_sum0_n), .EN(en1), .RESET(reset1), .AO(ao1));
    omdcvs_fa_1 buffer1_sum0 (.A(stage1_sum0), .A_N(stage1_sum0_n), .B(stage1_sum0), .B_N(stage1_sum0_n), .CIN(stage1_sum0), .CIN_N(stage1_sum0_n), .EN(en1_sum0),
        .SUM(stage2_sum0), .SUM_N(stage2_sum0_n), .COUT(), .COUT_N());
    omdcvs_fa_1 buffer1_a2 (.A(stage1_a2), .A_N(stage1_a2_n), .B(stage1_a2), .B_N(stage1_a2_n), .CIN(stage1_a2), .CIN_N(stage1_a2_n), .EN(en1_a2),
        .SUM(stage2_a2), .SUM_N(stage2_a2_n), .COUT(), .COUT_N());
    omdcvs_fa_1 buffer1_b2 (.A(stage1_b2), .A_N(stage1_b2_n), .B(stage1_b2), .B_N(stage1_b2_n), .CIN(stage1_b2), .CIN_N(stage1_b2_n), .EN(en1_b2),
        .SUM(stage2_b2), .SUM_N(stage2_b2_n), .COUT(), .COUT_N());
    omdcvs_fa_1 buffer1_a3 (.A(stage1_a3), .A_N(stage1_a3_n), .B(stage1_a3), .B_N(stage1_a3_n), .CIN(stage1_a3), .CIN_N(stage1_a3_n), .EN(en1_a3),
        .SUM(stage2_a3), .SUM_N(stage2_a3_n), .COUT(), .COUT_N());
    omdcvs_fa_1 buffer1_b3 (.A(stage1_b3), .A_N(stage1_b3_n), .B(stage1_b3), .B_N(stage1_b3_n), .CIN(stage1_b3), .CIN_N(stage1_b3_n), .EN(en1_b3),
        .SUM(stage2_b3), .SUM_N(stage2_b3_n), .COUT(), .COUT_N());
    omdcvs_inv_1 ao_inv2 (.A(ao2), .Y(ao_n2));
    omdcvs_inv_1 en_inv1 (.A(ao_n2), .Y(en1));
    omdcvs_inv_1 en_inv1_sum0 (.A(ao_n2), .Y(en1_sum0));
    omdcvs_inv_1 en_inv1_a2 (.A(ao_n2), .Y(en1_a2));
    omdcvs_inv_1 en_inv1_b2 (.A(ao_n2), .Y(en1_b2));
    omdcvs_inv_1 en_inv1_a3 (.A(ao_n2), .Y(en1_a3));
    omdcvs_inv_1 en_inv1_b3 (.A(ao_n2), .Y(en1_b3));
    omdcvs_inv_1 reset_inv1 (.A(reset0), .Y(reset_n1));
    omdcvs_inv_1 reset_buf1 (.A(reset_n1), .Y(reset1));

    // stage 2
    omdcvs_fa_1 adder2 (.A(stage2_a2), .A_N(stage2_a2_n), .B(stage2_b2), .B_N(stage2_b2_n), .CIN(stage2_carry), .CIN_N(stage2_carry_n), .EN(en2),
        .SUM(stage3_sum2), .SUM_N(stage3_sum2_n), .COUT(stage3_carry), .COUT_N(stage3_carry_n));
    omdcvs_hs_1 hs2 (.I(stage2_sum0), .I_N(stage2_sum0_n), .EN(en2), .RESET(reset2), .AO(ao2));
    omdcvs_fa_1 buffer2_sum0 (.A(stage2_sum0), .A_N(stage2_sum0_n), .B(stage2_sum0), .B_N(stage2_sum0_n), .CIN(stage2_sum0), .CIN_N(stage2_sum0_n), .EN(en2_sum0),
        .SUM(stage3_sum0), .SUM_N(stage3_sum0_n), .COUT(), .COUT_N());
    omdcvs_fa_1 buffer2_sum1 (.A(stage2_sum1), .A_N(stage2_sum1_n), .B(stage2_sum1), .B_N(stage2_sum1_n), .CIN(stage2_sum1), .CIN_N(stage2_sum1_n), .EN(en2_sum1),
        .SUM(stage3_sum1), .SUM_N(stage3_sum1_n), .COUT(), .COUT_N());
    omdcvs_fa_1 buffer2_a3 (.A(stage2_a3), .A_N(stage2_a3_n), .B(stage2_a3), .B_N(stage2_a3_n), .CIN(stage2_a3), .CIN_N(stage2_a3_n), .EN(en2_a3),
        .SUM(stage3_a3), .SUM_N(stage3_a3_n), .COUT(), .COUT_N());
    omdcvs_fa_1 buffer2_b3 (.A(stage2_b3), .A_N(stage2_b3_n), .B(stage2_b3), .B_N(stage2_b3_n), .CIN(stage2_b3), .CIN_N(stage2_b3_n), .EN(en2_b3),
        .SUM(stage3_b3), .SUM_N(stage3_b3_n), .COUT(), .COUT_N());
    omdcvs_inv_1 ao_inv3 (.A(ao3), .Y(ao_n3));
    omdcvs_inv_1 en_inv2 (.A(ao_n3), .Y(en2));
    omdcvs_inv_1 en_inv2_sum0 (.A(ao_n3), .Y(en2_sum0));
    omdcvs_inv_1 en_inv2_sum1 (.A(ao_n3), .Y(en2_sum1));
    omdcvs_inv_1 en_inv2_a3 (.A(ao_n3), .Y(en2_a3));
    omdcvs_inv_1 en_inv2_b3 (.A(ao_n3), .Y(en2_b3));
    omdcvs_inv_1 reset_inv2 (.A(reset1), .Y(reset_n2));
    omdcvs_inv_1 reset_buf2 (.A(reset_n2), .Y(reset2));

    // stage 3
    omdcvs_fa_1 adder3 (.A(stage3_a3), .A_N(stage3_a3_n), .B(stage3_b3), .B_N(stage3_b3_n), .CIN(stage3_carry), .CIN_N(stage3_carry_n), .EN(ACK),
        .SUM(S3), .SUM_N(S3_N), .COUT(COUT), .COUT_N(COUT_N));
    omdcvs_hs_1 hs3 (.I(stage3_sum0), .I_N(stage3_sum0_n), .EN(ACK), .RESET(reset3), .AO(ao3));
    omdcvs_fa_1 buffer3_sum0 (.A(stage3_sum0), .A_N(stage3_sum0_n), .B(stage3_sum0), .B_N(stage3_sum0_n), .CIN(stage3_sum0), .CIN_N(stage3_sum0_n), .EN(ACK),
        .SUM(S0), .SUM_N(S0_N), .COUT(), .COUT_N());
    omdcvs_fa_1 buffer3_sum1 (.A(stage3_sum1), .A_N(stage3_sum1_n), .B(stage3_sum1), .B_N(stage3_sum1_n), .CIN(stage3_sum1), .CIN_N(stage3_sum1_n), .EN(ACK),
        .SUM(S1), .SUM_N(S1_N), .COUT(), .COUT_N());
    omdcvs_fa_1 buffer3_sum2 (.A(stage3_sum2), .A_N(stage3_sum2_n), .B(stage3_sum2), .B_N(stage3_sum2_n), .CIN(stage3_sum2), .CIN_N(stage3_sum2_n), .EN(ACK),
        .SUM(S2), .SUM_N(S2_N), .COUT(), .COUT_N());
    omdcvs_inv_1 reset_inv3 (.A(reset2), .Y(reset_n3));
    omdcvs_inv_1 reset_buf3 (.A(reset_n3), .Y(reset3));

endmodule
