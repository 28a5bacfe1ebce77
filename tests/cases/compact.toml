# Pairs of source N-1 and target X: alternating, all-ones and all-zeros data,
# first with X next to N-1, then far from it.
words = [0x00, 0xFF, 0xAA, 0x55, 0x0F, 0xF0, 0x00, 0x00,
         0x33, 0xCC, 0x00, 0x00, 0xFF, 0x00, 0x55, 0xAA]

# compact: source, target
cycles = [
    ["compact", 15, 14],
    ["compact", 1, 0],
    ["compact", 6, 5],
    ["compact", 12, 2],
    ["compact", 3, 13],
    ["compact", 10, 4],
    ["read", 14],
    ["read", 0],
]
