// A design that needs a cell kind the project does not characterise (a three-state buffer): mapping fails.
module tristate (input wire a, input wire en, output wire y);
    assign y = en ? a : 1'bz;
endmodule
