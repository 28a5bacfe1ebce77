# The macro powers up with CLK low and every op latch and XSEL latch set, held
# 20 ns with RST_B asserted. Any word may be written before RST_B clears that
# state, so the words read and searched are written after power-up. The clock
# stops low after the search, and the idle macro's current is taken there.
powerup = true

words = [0x55, 0xAA, 0x00, 0x00, 0x00, 0x00, 0x00, 0x00,
         0x00, 0x00, 0x00, 0x00, 0x00, 0x00, 0x00, 0x55]

# far and near word lines, with every Q bit changing between reads
cycles = [
    ["write", 15, 0x55],
    ["write", 1, 0xAA],
    ["read", 15],
    ["read", 1],
    ["read", 15],
    ["search", 0x55, 0x00],
]
