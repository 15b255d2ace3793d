// ale_output_driver: the analog driver's interface, with no behaviour; written by make views (layout/views.py)
module ale_output_driver (
    input  wire INP,
    input  wire INN,
    output wire OUT,
    inout  wire TPIN,
    input  wire IBIAS,
    input  wire PD,
    input  wire TEST,
    input  wire LP,
    inout  wire VDD,  // power
    inout  wire VSS,  // ground
    inout  wire VDDO,  // power
    inout  wire VSSO  // ground
);
endmodule
