module alfbiasref_trim_dec (pd,
    pdx,
    pdxb,
    bank,
    key,
    mag,
    magb);
 input pd;
 output pdx;
 output pdxb;
 input [1:0] bank;
 output [2:0] key;
 input [5:0] mag;
 output [5:0] magb;

 wire net1;
 wire net2;
 wire net4;
 wire net5;
 wire net6;
 wire net7;
 wire net8;
 wire net9;
 wire net10;
 wire net11;
 wire net12;
 wire net3;
 wire net13;
 wire net14;

 sky130_fd_sc_hd__inv_1 _00_ (.A(net3),
    .Y(net14));
 sky130_fd_sc_hd__and2_2 _01_ (.A(net1),
    .B(net2),
    .X(net6));
 sky130_fd_sc_hd__or2_1 _02_ (.A(net1),
    .B(net2),
    .X(net4));
 sky130_fd_sc_hd__buf_4 _03_ (.A(net2),
    .X(net5));
 sky130_fd_sc_hd__buf_4 _04_ (.A(mag[0]),
    .X(net7));
 sky130_fd_sc_hd__buf_4 _05_ (.A(mag[1]),
    .X(net8));
 sky130_fd_sc_hd__buf_4 _06_ (.A(mag[2]),
    .X(net9));
 sky130_fd_sc_hd__buf_4 _07_ (.A(mag[3]),
    .X(net10));
 sky130_fd_sc_hd__buf_4 _08_ (.A(mag[4]),
    .X(net11));
 sky130_fd_sc_hd__buf_4 _09_ (.A(mag[5]),
    .X(net12));
 sky130_fd_sc_hd__buf_4 _10_ (.A(net3),
    .X(net13));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input1 (.A(bank[0]),
    .X(net1));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input2 (.A(bank[1]),
    .X(net2));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input3 (.A(pd),
    .X(net3));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output10 (.A(net10),
    .X(magb[3]));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output11 (.A(net11),
    .X(magb[4]));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output12 (.A(net12),
    .X(magb[5]));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output13 (.A(net13),
    .X(pdx));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output14 (.A(net14),
    .X(pdxb));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output4 (.A(net4),
    .X(key[0]));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output5 (.A(net5),
    .X(key[1]));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output6 (.A(net6),
    .X(key[2]));
 sky130_fd_sc_hd__buf_6 output7 (.A(net7),
    .X(magb[0]));
 sky130_fd_sc_hd__buf_4 output8 (.A(net8),
    .X(magb[1]));
 sky130_fd_sc_hd__buf_2 output9 (.A(net9),
    .X(magb[2]));
endmodule
