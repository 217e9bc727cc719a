import os
import unittest

from tekpeak import kickback

CASES = os.path.join(os.path.dirname(__file__), "cases")


def static():
    with open(os.path.join(CASES, "kickback_static.spice")) as handle:
        return handle.read()


class DataOnly(unittest.TestCase):
    def test_error_path_and_its_routes_leave(self):
        text = kickback.data_only(static())
        names = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
        self.assertEqual(names, ["Xctle", "Xclk", "Xeven", "Xr_cpe", "Xr_cne", "Xr_ckp", "Xr_ckpe", "Xr_cknd", "Xdum_sa"])
        self.assertTrue(text.startswith(".subckt lane_data_only pad_p pad_n ck6_p vdd vss croute=0.2f"))
        self.assertIn("rx_path_static  croute={croute}", text)
        self.assertNotIn("error path", text)

    def test_missing_error_instance_fails(self):
        with self.assertRaises(ValueError):
            kickback.data_only(static().replace("Xxdes qx_d ckp_x vdd vss deser4_front\n", ""))

    def test_missing_lane_fails(self):
        with self.assertRaises(KeyError):
            kickback.data_only(static().replace("lane_static", "lane_other"))


if __name__ == "__main__":
    unittest.main()
