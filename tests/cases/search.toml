# Word 15 misses the key 0x5A in bit 7 only and word 14 misses its complement in
# bit 7 only, so every search has one full match and one single-bit miss.
words = [0x5A, 0xA5, 0x00, 0x0F, 0xFF, 0xF0, 0x33, 0xCC,
         0x3C, 0xC3, 0x66, 0x99, 0x11, 0x88, 0x25, 0xDA]

# operation, then its address, data or key and mask
cycles = [
    ["write", 3, 0x0F],
    ["read", 3],
    ["search", 0x5A, 0x00],
    ["search", 0x5A, 0x80],
    ["search", 0x5A, 0x00],
    ["search", 0xA5, 0x00],
    ["search", 0x5A, 0x00],
    ["search", 0xA5, 0x00],
    ["search", 0x5A, 0x0F],
    ["search", 0xA5, 0x0F],
    ["search", 0x5A, 0x0F],
]

# Cycle 4 repeats cycle 2 after a search in which both test words matched.
history = [2, 4]

# Energy per search over whole cycles, first and last cycle of each run. The
# masked run starts one cycle after the mask changes, so its precharge does not
# carry the misses of the unmasked searches.
energy = [4, 7]
energy_masked = [9, 10]
