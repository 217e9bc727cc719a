import unittest

from tekpeak import corners


class Crossed(unittest.TestCase):
    def test_names_apart_from_the_locked_corners(self):
        self.assertFalse(set(corners.CROSSED) & set(corners.corners()))

    def test_header_values(self):
        text = corners.header("ff_hot_vlow")
        self.assertIn("7nm_FF.pm", text)
        self.assertIn(".param vdd=0.665", text)
        self.assertIn(".temp 100", text)
        self.assertIn(".param rscale=1", text)
        text = corners.header("ss_cold_rclow")
        self.assertIn("7nm_SS.pm", text)
        self.assertIn(".temp 0", text)
        self.assertIn(".param cscale=0.8", text)

    def test_locked_corner_unchanged(self):
        text = corners.header("ss_hot")
        self.assertIn(".param vdd=0.665", text)
        self.assertIn(".param rscale=1.2", text)

    def test_unknown_corner(self):
        with self.assertRaises(KeyError):
            corners.header("ss_warm")


if __name__ == "__main__":
    unittest.main()
