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
        (A => COUT) = 0.235;
        (A => SUM) = 0.253;
        (A => SUM_N) = 0.254;
        (A_N => COUT_N) = 0.232;
        (A_N => SUM_N) = 0.253;
        (A_N => SUM) = 0.254;
        (B => COUT) = 0.242;
        (B => SUM) = 0.272;
        (B => SUM_N) = 0.271;
        (B_N => COUT_N) = 0.237;
        (B_N => SUM_N) = 0.271;
        (B_N => SUM) = 0.272;
        (CIN => COUT) = 0.239;
        (CIN => SUM) = 0.278;
        (CIN => SUM_N) = 0.277;
        (CIN_N => COUT_N) = 0.232;
        (CIN_N => SUM_N) = 0.277;
        (CIN_N => SUM) = 0.276;
        (EN => COUT_N) = (0.254, 0.415);
        (EN => COUT) = (0.260, 0.426);
        (EN => SUM_N) = (0.286, 0.376);
        (EN => SUM) = (0.286, 0.376);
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
