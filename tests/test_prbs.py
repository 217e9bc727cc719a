import unittest

from tekpeak.prbs import PERIOD, prbs7

# first 28 bits from the all-ones seed, by a[n] = a[n-6] xor a[n-7]
FIRST_BITS = "0000001000001100001010001111"


class Prbs7Test(unittest.TestCase):
    def test_known_start(self):
        bits = "".join(str(bit) for bit in prbs7(len(FIRST_BITS), seed=0x7F))
        self.assertEqual(bits, FIRST_BITS)

    def test_period_and_balance(self):
        bits = prbs7(3 * PERIOD)
        self.assertEqual(PERIOD, 127)
        self.assertEqual(bits[:PERIOD], bits[PERIOD:2 * PERIOD])
        for shift in range(1, PERIOD):
            self.assertNotEqual(bits[:PERIOD], bits[shift:shift + PERIOD], shift)
        self.assertEqual(sum(bits[:PERIOD]), 64)
        self.assertEqual(PERIOD - sum(bits[:PERIOD]), 63)

    def test_longest_runs(self):
        text = "".join(str(bit) for bit in prbs7(2 * PERIOD))
        self.assertIn("1" * 7, text)
        self.assertNotIn("1" * 8, text)
        self.assertIn("0" * 6, text)
        self.assertNotIn("0" * 7, text)

    def test_other_seed_is_a_shift(self):
        reference = "".join(str(bit) for bit in prbs7(2 * PERIOD))
        shifted = "".join(str(bit) for bit in prbs7(PERIOD, seed=0x15))
        self.assertIn(shifted, reference)
        self.assertNotEqual(shifted, reference[:PERIOD])

    def test_bad_seed(self):
        for seed in (0, 0x80, -1, 1.5):
            with self.assertRaises(ValueError):
                prbs7(10, seed=seed)


if __name__ == "__main__":
    unittest.main()
