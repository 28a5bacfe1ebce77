# The words of the search case. The key finds one full match (word 0) and one
# single-bit miss in bit 7 (word 15), the farthest word and bit. The first
# cycle's P precharges the match lines, since every bench clock starts high.
words = [0x5A, 0xA5, 0x00, 0x0F, 0xFF, 0xF0, 0x33, 0xCC,
         0x3C, 0xC3, 0x66, 0x99, 0x11, 0x88, 0x25, 0xDA]

# operation, then its key and mask
cycles = [
    ["search", 0x5A, 0x00],
]
