module kurib (
    inout wire VDD,
    inout wire VSS,
    input wire EN,
    inout wire IREF,
    output wire OUT0,
    output wire OUT1,
    output wire OUT2,
    output wire OUT3,
    output wire OUT4,
    output wire OUT5,
    output wire OUT6,
    output wire OUT7,
    input wire MID
);
    // analog macro with no logic model
endmodule
