// omdcvs behavioural models, written by omdcvs::verilog from the topology

`timescale 1ns / 1ps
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


    // delays of the tt_027C tables
    specify
        (A => COUT) = 0.192;
        (A => SUM) = 0.209;
        (A => SUM_N) = 0.207;
        (A_N => COUT_N) = 0.191;
        (A_N => SUM_N) = 0.206;
        (A_N => SUM) = 0.208;
        (B => COUT) = 0.199;
        (B => SUM) = 0.228;
        (B => SUM_N) = 0.224;
        (B_N => COUT_N) = 0.196;
        (B_N => SUM_N) = 0.224;
        (B_N => SUM) = 0.227;
        (CIN => COUT) = 0.196;
        (CIN => SUM) = 0.233;
        (CIN => SUM_N) = 0.230;
        (CIN_N => COUT_N) = 0.193;
        (CIN_N => SUM_N) = 0.230;
        (CIN_N => SUM) = 0.232;
        (EN => COUT_N) = (0.212, 0.444);
        (EN => COUT) = (0.219, 0.463);
        (EN => SUM_N) = (0.240, 0.403);
        (EN => SUM) = (0.242, 0.405);
    endspecify
endmodule

`timescale 1ns / 1ps
module omdcvs_fill ();
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;

endmodule

`timescale 1ns / 1ps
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

    // delays of the tt_027C tables
    specify
        (I => AO) = 0.404;
        (I_N => AO) = 0.403;
        (EN => AO) = (0.447, 0.410);
        (RESET => AO) = (0.199, 0.088);
    endspecify
endmodule

`timescale 1ns / 1ps
module omdcvs_inv_1 (A, Y);
    input A;
    output Y;
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;

    assign Y = ~A;

    // delays of the tt_027C tables
    specify
        (A => Y) = (0.108, 0.080);
    endspecify
endmodule

`timescale 1ns / 1ps
module omdcvs_tap ();
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;

endmodule
