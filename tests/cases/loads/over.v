// test case of tests/loads.test: the SUM rail x of fa_1 driver carries three input pins of fa_1 buffer
module loads_case (A, A_N, B, B_N, CIN, CIN_N, EN, S, S_N, C, C_N);
    input A;
    input A_N;
    input B;
    input B_N;
    input CIN;
    input CIN_N;
    input EN;
    output S;
    output S_N;
    output C;
    output C_N;
    wire x;
    wire x_n;

    omdcvs_fa_1 driver (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .CIN(CIN), .CIN_N(CIN_N), .EN(EN),
        .SUM(x), .SUM_N(x_n), .COUT(C), .COUT_N(C_N));
    omdcvs_fa_1 buffer (.A(x), .A_N(x_n), .B(x), .B_N(B_N), .CIN(x), .CIN_N(CIN_N), .EN(EN),
        .SUM(S), .SUM_N(S_N), .COUT(), .COUT_N());
endmodule
