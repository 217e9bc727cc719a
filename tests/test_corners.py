import unittest

from tekpeak import corners


class CrossingTest(unittest.TestCase):
    def test_locked_corner_unchanged(self):
        text = corners.header("ss_hot")
        self.assertIn("7nm_SS.pm", text)
        self.assertIn(".temp 100", text)
        self.assertIn(".param vdd=0.665", text)
        self.assertIn(".param rscale=1.2", text)

    def test_crossing_needs_the_flag(self):
        with self.assertRaises(KeyError):
            corners.header("x_ss_cold_fast_rc")

    def test_crossing_values(self):
        text = corners.header("x_ss_cold_fast_rc", crossings=True)
        self.assertIn("7nm_SS.pm", text)
        self.assertIn(".temp 0", text)
        self.assertIn(".param vdd=0.665", text)
        self.assertIn(".param rscale=0.8", text)
        self.assertIn(".param cscale=0.8", text)
        text = corners.header("x_ff_hot_low_vdd", crossings=True)
        self.assertIn("7nm_FF.pm", text)
        self.assertIn(".param vdd=0.665", text)
        self.assertIn(".param rscale=1", text)

    def test_crossings_stay_out_of_the_locked_table(self):
        self.assertFalse(set(corners.CROSSINGS) & set(corners.corners()))
        self.assertEqual(len(corners.corners()), 5)

    def test_unknown_name_fails(self):
        with self.assertRaises(KeyError):
            corners.header("nokit_corner", crossings=True)


if __name__ == "__main__":
    unittest.main()
