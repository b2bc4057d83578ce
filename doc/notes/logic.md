# Logic design notes

## Route write lost in the reset synchroniser

The first training runs wrote `CTRL.route` on the first cycle after `rst_n` rose. The two-flop synchroniser still held the register block in reset then, so the write was lost, and every short-route training ran at the long route's boost of 6. The searches still passed, so nothing flagged it. The bench now waits out the synchroniser before its first write, and every training checks that the route and the boost that the logic drives are the ones it set.

## Checker window reaching the idle symbols

The checker works on whole 32-bit words, so the first counted word could start up to 15 symbols ahead of the first compared symbol, and its PRBS history reaches 3.5 symbols further back. With the data 14 symbols late against the rows, a correct lane then counted 2 errors from the idle symbols before the data. The word check now adds up to three leading rows, so the first counted word starts on the row that holds the first compared symbol. The count then reaches at most 6.5 symbols ahead of it, inside the 16 preamble symbols, and `tests/test_lane.py` shows a count of zero for every delay from 0 to 15 symbols.

## Search sensitivity to noise

A plateau must be contiguous within the tolerance. With noise, the count near a plateau edge can step out of the tolerance and back in, which breaks contiguity. A numpy estimate on the typical links, 200 searches for each case at a tolerance of 1, found no failed search on the long route and 1 in 600 on the short route at 1 mV rms, and 1.7 % (long) and 3.3 % (short) at 2 mV rms. The benches use 1 mV rms until the model has its noise from `.noise`, and the rule is listed as open in `signoff/pending`.
