# One search with the low four bits masked, then a read. Against the key 0x5A,
# word 15 misses in bit 7 only, the farthest word and bit, word 14 in bits 6
# and 7, and words 12 and 13 in all four compared bits. Word 1 differs from the
# key only in masked bits, so it must match along with word 0, and the other
# words miss in two or three bits. The first cycle's P precharges the match
# lines, since every bench clock starts high.
words = [0x5A, 0x55, 0x00, 0xFF, 0x33, 0xCC, 0x2E, 0x88,
         0xB1, 0xE7, 0x66, 0x99, 0xAF, 0xA5, 0x9A, 0xDA]

# operation, then its key and mask, or its word
cycles = [
    ["search", 0x5A, 0x0F],
    ["read", 15],
]
