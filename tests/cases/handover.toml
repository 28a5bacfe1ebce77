# Each of READ, WRITE and COMPACT is followed by a SEARCH, which grounds every
# line while the earlier word line may still be open. The words are read back
# at the end.
words = [0x96, 0x69, 0x00, 0xFF, 0x3C, 0xC3, 0x5A, 0xA5,
         0x0F, 0xF0, 0x33, 0xCC, 0x55, 0xAA, 0x81, 0x7E]

cycles = [
    ["read", 0],
    ["search", 0x00, 0x00],
    ["write", 1, 0xA5],
    ["search", 0xFF, 0x00],
    ["compact", 5, 4],
    ["search", 0x0F, 0xF0],
    ["read", 0],
    ["read", 1],
    ["read", 4],
    ["read", 5],
]
