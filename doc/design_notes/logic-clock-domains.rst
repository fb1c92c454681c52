Logic: FB clock, resets and the N crossing
==========================================

Three faults of structure were found by reading the RTL (design review, R34 and R36). The FB domain was
clocked by a gate (``fb_falling = !FB``), which a flow treats as a clock derived through logic. The
REF reset was synchronised twice, once for the registers and once in the REF_LOST synchroniser, and the
two could release a cycle apart. N entered the FB domain with no synchroniser, and the triangle profile
sampled it on every FB cycle through the whole calibration, so a write from 11 to 12 could show a torn
word (15 among them) for one cycle.

Every FB-domain flop now takes the falling edge of the FB pin, and each domain has one reset
synchroniser, the FB one on the falling edge. N crosses by a toggle handshake that holds the REF-side
word still from the request until the acknowledge is back, so the FB side never samples it while it
moves. A zero-delay simulation cannot show a torn word, so the logic bench's ratio_write_in_search case
(N written 11 to 12 and back at eight FB phases during the band search) passed on the RTL of commit
3ca4a93 as it passes now. The crossing is shown by the flow's constraints, in which each crossing is a
named exception, and by its timing report.

The first run of the whole logic bench on the new structure failed apb_registers: STATUS read 0x84010
after reset, REF_LOST set. The REF_LOST synchroniser had been fed from the synchronised REF reset, so
it released two REF cycles after it, and STATUS.REF_LOST latched the two cycles in between. It now
takes only the watchdog's REF_LOST, and the REF-side lock logic is reset by the AND of the two
synchronised resets, which release on the same REF edge after a reset. The next run of the bench
passed apb_registers with STATUS 0x84000 (logic bench, the commit that brings this note).
