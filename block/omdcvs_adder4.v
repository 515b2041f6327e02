// written by tclsh block/generate.tcl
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
    wire reset0, reset_n0, en0;
    wire reset1, reset_n1, en1, ao1, ao_n1, carry1, carry_n1;
    wire reset2, reset_n2, en2, ao2, ao_n2, carry2, carry_n2;
    wire reset3, reset_n3, ao3, ao_n3, carry3, carry_n3;

    // stage 0
    omdcvs_fa_1 fa0 (.A(A0), .A_N(A0_N), .B(B0), .B_N(B0_N), .CIN(CIN), .CIN_N(CIN_N), .EN(en0),
        .SUM(S0), .SUM_N(S0_N), .COUT(carry1), .COUT_N(carry_n1));
    omdcvs_hs_1 hs0 (.I(CIN), .I_N(CIN_N), .EN(en0), .RESET(reset0), .AO(AO));
    omdcvs_inv_1 ao_inv1 (.A(ao1), .Y(ao_n1));
    omdcvs_inv_1 en_inv0 (.A(ao_n1), .Y(en0));
    omdcvs_inv_1 reset_inv0 (.A(RESET), .Y(reset_n0));
    omdcvs_inv_1 reset_buf0 (.A(reset_n0), .Y(reset0));

    // stage 1
    omdcvs_fa_1 fa1 (.A(A1), .A_N(A1_N), .B(B1), .B_N(B1_N), .CIN(carry1), .CIN_N(carry_n1), .EN(en1),
        .SUM(S1), .SUM_N(S1_N), .COUT(carry2), .COUT_N(carry_n2));
    omdcvs_hs_1 hs1 (.I(S0), .I_N(S0_N), .EN(en1), .RESET(reset1), .AO(ao1));
    omdcvs_inv_1 ao_inv2 (.A(ao2), .Y(ao_n2));
    omdcvs_inv_1 en_inv1 (.A(ao_n2), .Y(en1));
    omdcvs_inv_1 reset_inv1 (.A(reset0), .Y(reset_n1));
    omdcvs_inv_1 reset_buf1 (.A(reset_n1), .Y(reset1));

    // stage 2
    omdcvs_fa_1 fa2 (.A(A2), .A_N(A2_N), .B(B2), .B_N(B2_N), .CIN(carry2), .CIN_N(carry_n2), .EN(en2),
        .SUM(S2), .SUM_N(S2_N), .COUT(carry3), .COUT_N(carry_n3));
    omdcvs_hs_1 hs2 (.I(S1), .I_N(S1_N), .EN(en2), .RESET(reset2), .AO(ao2));
    omdcvs_inv_1 ao_inv3 (.A(ao3), .Y(ao_n3));
    omdcvs_inv_1 en_inv2 (.A(ao_n3), .Y(en2));
    omdcvs_inv_1 reset_inv2 (.A(reset1), .Y(reset_n2));
    omdcvs_inv_1 reset_buf2 (.A(reset_n2), .Y(reset2));

    // stage 3
    omdcvs_fa_1 fa3 (.A(A3), .A_N(A3_N), .B(B3), .B_N(B3_N), .CIN(carry3), .CIN_N(carry_n3), .EN(ACK),
        .SUM(S3), .SUM_N(S3_N), .COUT(COUT), .COUT_N(COUT_N));
    omdcvs_hs_1 hs3 (.I(S2), .I_N(S2_N), .EN(ACK), .RESET(reset3), .AO(ao3));
    omdcvs_inv_1 reset_inv3 (.A(reset2), .Y(reset_n3));
    omdcvs_inv_1 reset_buf3 (.A(reset_n3), .Y(reset3));

endmodule
