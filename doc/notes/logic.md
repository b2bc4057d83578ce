# Logic design notes

## Route write lost in the reset synchroniser

The first training runs wrote `CTRL.route` on the first cycle after `rst_n` rose. The two-flop synchroniser still held the register block in reset then, so the write was lost, and every short-route training ran at the long route's boost of 6. The searches still passed, so nothing flagged it. The bench now waits out the synchroniser before its first write, and every training checks that the route and the boost that the logic drives are the ones it set.

## Checker window reaching the idle symbols

The checker works on whole 32-bit words, so the first counted word could start up to 15 symbols ahead of the first compared symbol, and its PRBS history reaches 3.5 symbols further back. With the data 14 symbols late against the rows, a correct lane then counted 2 errors from the idle symbols before the data. The word check now adds up to three leading rows, so the first counted word starts on the row that holds the first compared symbol. The count then reached at most 6.5 symbols ahead of it, inside the 16 preamble symbols. The checker that replaced the self-synchronising one compares against its own generator, so the first counted word now reaches at most 3 symbols ahead, and the word before it carries the lock (next note). `tests/test_lane.py` shows a count of zero in lock for every delay from 0 to 15 symbols.

## Checker that read a dead lane as clean

The first `rx_prbs` only predicted each received bit from the received bits 7 and 6 before it. Fed 100 words of zeros, as from a lane whose decisions stay at the lowest level, it counted no error, because x^7 + x^6 + 1 predicts zero from zero. A lane whose words stopped also read zero, one wrong bit was counted three times (once as itself and once in each prediction it fed), and nothing told how many words had been checked.

The checker now runs its own PRBS7 generator. Out of lock, a word seeds it when its 16 newest bits each equal the XOR of the bits 7 and 6 before them and its 7 newest bits are not all zero. In lock, each word is compared with the free-running generator, each wrong bit is counted once in `ERRORS`, and the word is counted in `CHECKED` (0xB). A word with 8 or more wrong bits drops the lock, and the next words seed again. `prbs_lock` is bit 2 of `STATUS` and an output of `rx_logic`, so `timeout` and `search_fail` moved up by one bit.

The run length follows from the lane. The lane's word check frames the words so that the first counted word starts on the row that holds the first compared symbol. The word before it then holds 13 to 16 preamble symbols behind 0 to 3 idle ones, so at least 26 of its newest bits are preamble. A seed of 7 bits and a run of 16 fit in 23 of them. A run of random bits passes with a probability of 2^-16, and a dead lane (all zeros or all ones) never does. The burst threshold of 8 lies below the 10 wrong bits that any 32-bit window of PRBS7 gives against a word of zeros, of ones, or of the same stream slipped by any number of bits, and a word with up to 7 wrong bits keeps the lock, so scattered errors are counted rather than lost with the lock.

The lane reads the count only when `prbs_lock` is set after the last counted word and `CHECKED` equals the words that hold the compared symbols. Those are 4 words when the first compared symbol starts a row and 5 otherwise, the fifth holding the rest of the compared symbols with some trailing ones. Otherwise `rx_errors` counts every bit of those words as wrong, so a dead, stopped or unlocked lane fails its row.

The logic bench's saturation case counts `ERRORS` past 65535 with 9400 words of seven wrong bits each. It preloads `CHECKED` 6 words short of saturation, because counting 65536 real words took 262144 cycles and 20.6 CPU seconds in a single-case run of the bench, most of it the driver's work at each cycle.

## Search under slicer noise

The search first required every code within tolerance to lie in one contiguous span. Noise makes the count at a plateau edge step out of tolerance and back in, so an open eye could fail its search. The search now keeps the longest run of contiguous codes within tolerance, the lowest run on a tie, and sets its midpoint rounded down. The run must span at least 4 codes and must reach neither code -128 nor +127, otherwise the slicer keeps its calibration code and sets `search_fail`. Short runs at the plateau edges are ignored. `expected_search` in `indar/training.py` applies the same rule.

The figures below are a numpy estimate, not an RTL run. The model draws its own Gaussian noise for each of the 254 decisions at each of the 256 codes and applies both rules to the same counts. `python3 -m indar.training --estimate 200 --noise 1e-3 2e-3 3e-3` runs 200 searches of each of the six slicers (1200 for each row) on the typical corner's model links in `tests/cases/link_tt.json`, at the `BOOST` reset settings (short 2, long 6) and a tolerance of 1. Each row is seeded with [1, route, noise in µV], with route 0 for short and 1 for long. The table gives the slicer searches that set `search_fail` on these open eyes.

| Route | Noise (mV rms) | One contiguous span | Longest run |
|---|---|---|---|
| short | 1 | 6 (0.50 %) | 0 |
| short | 2 | 35 (2.92 %) | 0 |
| short | 3 | 83 (6.92 %) | 0 |
| long | 1 | 0 | 0 |
| long | 2 | 18 (1.50 %) | 0 |
| long | 3 | 93 (7.75 %) | 0 |

No passed search in the estimate lay more than 1.75 codes from the model's eye centre. The logic bench holds two cases for the rule. One trains the typical long route under noise with a seed at which the noise splits a slicer's codes within tolerance at a plateau edge, and fails if no split occurs. Which seed does so follows the committed link file. On the first file seed 24 at 2 mV rms split slicer 0. On the file regenerated with the threshold step read where the slicers decide (3.14 mV a code), seeds 24 to 40 at 2 mV split none, so the case now runs at 3 mV rms, where seed 22 splits slicer 4 and every code lands within 2 LSB of its eye centre (single-case runs of the logic bench). The other shifts the slicer inputs at codes -12, +10 and +11, so that the middle eye's codes within tolerance form runs of 6, 21 and 8 codes, and the search must set the midpoint of the run of 21.

Noise also weakens the rejection of a closed eye, under either rule. Its count then crosses the target less steeply, so a run of 4 codes within tolerance can appear. The same command with `--links` on the closed eye (-4 mV) and the narrow eye (6 mV) of the logic testbench's synthetic links, written as both routes, gave the following share of slicer searches that passed on the long route, out of 1200 each.

| Eye | Noise (mV rms) | One contiguous span | Longest run |
|---|---|---|---|
| closed | 1 | 0 | 0 |
| closed | 2 | 2.50 % | 2.50 % |
| closed | 3 | 7.33 % | 7.50 % |
| narrow | 1 | 9.42 % | 9.42 % |
| narrow | 2 | 28.75 % | 28.83 % |
| narrow | 3 | 34.08 % | 36.25 % |

The bench's closed-eye and narrow-eye cases run at 0.3 mV rms, where all 1200 estimated searches of each eye failed on both routes. The benches assume 1 mV rms of slicer noise until the model has its own figure from `.noise`.
