# Register writes lost after reset

The first cases of the logic bench wrote the divide register on the cycle after rst_n rose, and the loop then
came up at M = 12 instead of the M that was written. The reset is released through a two-flop synchroniser, so
the register block stays in reset for two more reference cycles and ignores a write in that time. The bench now
waits four cycles after the release before its first write. Software has to wait the same two cycles.
