// Well tie column, no logic.
module it_tap ();
endmodule
