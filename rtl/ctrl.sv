// ctrl: enable synchroniser and clock gate of arupump.
//
// EN is asynchronous (1.8 V CMOS pin). Two flops bring it into the CLK domain; EN low
// clears both at once, so the pump stops without waiting for a clock. The clock gate is
// the usual latch-based one: the enable is taken while CLK is low, so CLKG never carries
// a runt pulse. CLKG starts on the third rising CLK edge after EN rises.
// ENB is EN inverted, without synchronisation: it releases the bias block at once.
module ctrl (
    input  logic CLK,   // pump clock from the pin (10 MHz)
    input  logic EN,    // enable pin, asynchronous, active high
    output logic CLKG,  // gated clock to nolclk
    output logic ENS,   // synchronised enable to nolclk and the regulator
    output logic ENB    // not EN, to the bias block
);
    logic sync1, sync2, gate_en;

    always_ff @(posedge CLK or negedge EN) begin
        if (!EN) begin
            sync1 <= 1'b0;
            sync2 <= 1'b0;
        end else begin
            sync1 <= 1'b1;
            sync2 <= sync1;
        end
    end

    // transparent while CLK is low
    always_latch begin
        if (!CLK) gate_en = sync2;
    end

    assign CLKG = CLK & gate_en;
    assign ENS  = sync2;
    assign ENB  = ~EN;
endmodule
