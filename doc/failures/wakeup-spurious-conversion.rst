Spurious conversion at power-down release
=========================================

With conv made as NOR(clk, input gate, pd), releasing pd while the clock was
low raised conv at once, without a sample. That started a conversion of the
parked plates, and the fires came up while the gated rail of the ready chain
was still charging. The sampler now holds conv low after pd falls until the
clock has been high once (a NOR latch set by pd and cleared by clk high), so
after a release while clk is low the first conversion always follows a whole
track phase. A release while clk is high clears the latch at once, and that
phase's conversion samples only from the release on.
