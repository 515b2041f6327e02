// omdcvs behavioural models, written by omdcvs::verilog from the topology

module omdcvs_fa_1 (A, A_N, B, B_N, CIN, CIN_N, EN, SUM, SUM_N, COUT, COUT_N);
    input A;
    input A_N;
    input B;
    input B_N;
    input CIN;
    input CIN_N;
    input EN;
    output SUM;
    output SUM_N;
    output COUT;
    output COUT_N;
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;

    reg SUM;
    always @* begin
        if (!EN)
            SUM = 1'b0;
        else if ((A & B_N & CIN_N) | (A_N & B & CIN_N) | (A_N & B_N & CIN) | (A & B & CIN))
            SUM = 1'b1;
    end

    reg SUM_N;
    always @* begin
        if (!EN)
            SUM_N = 1'b0;
        else if ((A_N & B_N & CIN_N) | (A & B & CIN_N) | (A & B_N & CIN) | (A_N & B & CIN))
            SUM_N = 1'b1;
    end

    reg COUT;
    always @* begin
        if (!EN)
            COUT = 1'b0;
        else if ((A & B) | (A & CIN) | (B & CIN))
            COUT = 1'b1;
    end

    reg COUT_N;
    always @* begin
        if (!EN)
            COUT_N = 1'b0;
        else if ((A_N & B_N) | (A_N & CIN_N) | (B_N & CIN_N))
            COUT_N = 1'b1;
    end

endmodule

module omdcvs_hs_1 (I, I_N, EN, RESET, AO);
    input I;
    input I_N;
    input EN;
    input RESET;
    output AO;
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;

    reg HB;
    always @* begin
        if (!EN)
            HB = 1'b0;
        else if (I | I_N)
            HB = 1'b1;
    end

    assign AO = ~(HB | RESET);
endmodule

module omdcvs_inv_1 (A, Y);
    input A;
    output Y;
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;

    assign Y = ~A;
endmodule

module omdcvs_tap ();
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;

endmodule

module omdcvs_fill ();
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;

endmodule
