First code after power-down one high at ff_hot
==============================================

With the ready chain of the attempt record "Conversions at ss_cold on the extracted bank, attempt
2", the convert bench at ff_hot reads code 35 on the first conversion after the power-down release,
for a level at the centre of code 34, and 34 on every conversion after it. The first valid code
therefore comes at 49.93 ns after the release instead of 26.84 ns with the old chain (clean-clone
CI run of 7836ebc, and ``signoff sim signoff/caitrimsar.toml convert --corner ff_hot --at
fclk=40e6``). That first conversion raises done 7.50 ns after the clock's fall, where the later ones
take 7.44 ns. The margin bench at ff_hot, with large coarse codes forced and the gated rail
collapsed, wakes at 24.89 ns with every code right. The row wakeup (200 ns) is met.

Cause: not found. The convert bench saves only the clock, pd, done and the code bits, so no run has
yet shown whether the plates, the reference drivers or the gated rail of the wider chain are late
on the first conversion. A run with the chain's rail, the plates and the fire signals saved is the
next step.

Fix: none yet. The case is open as review case L18.
