// Filler with rails and tap stripes, no logic.
module it_fill ();
endmodule
