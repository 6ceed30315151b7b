# Design failures met, with cause and fix

Each entry: what failed (bench, corner), the cause found, the fix. Newest last within each block.
