"""Search cache of the trim bench"""

import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import trim_bench  # noqa: E402

OUTPUT = "code_bit0 = 1\ncode_bit1 = 0\ncode_bit2 = 1\ncode_bit3 = 0\ndone_level = 1.2\n"


class Cache(unittest.TestCase):
    def setUp(self):
        self.top = tempfile.mkdtemp()
        self.included = os.path.join(self.top, "block.spice")
        with open(self.included, "w") as handle:
            handle.write("r1 a b 1k\n")
        self.runs = []
        self.original = trim_bench.simulate
        trim_bench.simulate = self.fake

    def tearDown(self):
        trim_bench.simulate = self.original

    def fake(self, folder, name, deck):
        self.runs.append(folder)
        return OUTPUT

    def corner(self, name, comment):
        folder = os.path.join(self.top, "spec", "trim", name)
        os.makedirs(folder, exist_ok=True)
        deck = os.path.join(folder, "search.sp")
        with open(deck, "w") as handle:
            handle.write(f"search\n* {comment}\n.include {self.included}\n"
                         f".control\nwrdata {folder}/search.data v(out)\n.endc\n.end\n")
        return folder, deck

    def test_key_ignores_comments_and_folder(self):
        print("key of two corners' search decks is the same")
        first = trim_bench.deck_key(*self.corner("typical", "typical"))
        second = trim_bench.deck_key(*self.corner("slow_cold", "slow_cold"))
        self.assertEqual(first, second)

    def test_key_follows_included_bytes(self):
        print("key changes with the bytes of an included file")
        first = trim_bench.deck_key(*self.corner("typical", "typical"))
        with open(self.included, "w") as handle:
            handle.write("r1 a b 2k\n")
        self.assertNotEqual(first, trim_bench.deck_key(*self.corner("typical", "typical")))

    def test_second_corner_is_not_simulated(self):
        print("second corner takes the first corner's search")
        typical = self.corner("typical", "typical")
        slow = self.corner("slow_cold", "slow_cold")
        self.assertEqual(trim_bench.search(*typical), OUTPUT)
        self.assertEqual(trim_bench.search(*slow), OUTPUT)
        self.assertEqual(self.runs, [typical[0]])
        with open(os.path.join(slow[0], "search.log")) as handle:
            self.assertIn(typical[0], handle.read())

    def test_changed_deck_is_simulated(self):
        print("a deck that differs beyond comments is simulated again")
        typical = self.corner("typical", "typical")
        trim_bench.search(*typical)
        folder, deck = self.corner("slow_cold", "slow_cold")
        with open(deck, "a") as handle:
            handle.write(".param extra=1\n")
        trim_bench.search(folder, deck)
        self.assertEqual(self.runs, [typical[0], folder])

    def test_garbled_entry_fails(self):
        print("a garbled cache entry fails")
        folder, deck = self.corner("typical", "typical")
        trim_bench.search(folder, deck)
        cache = trim_bench.cache_folder(folder)
        entry = [name for name in os.listdir(cache) if name.endswith(".out")][0]
        with open(os.path.join(cache, entry), "w") as handle:
            handle.write("garbled")
        with self.assertRaises(trim_bench.TrimError):
            trim_bench.search(*self.corner("slow_cold", "slow_cold"))

    def test_missing_include_fails(self):
        print("a deck whose included file is missing fails")
        folder, deck = self.corner("typical", "typical")
        os.remove(self.included)
        with self.assertRaises(OSError):
            trim_bench.search(folder, deck)

    def test_no_trim_folder_simulates(self):
        print("a folder outside a trim run is simulated without a cache")
        folder = os.path.join(self.top, "loose")
        os.makedirs(folder)
        deck = os.path.join(folder, "search.sp")
        with open(deck, "w") as handle:
            handle.write("search\n.end\n")
        self.assertIsNone(trim_bench.cache_folder(folder))
        trim_bench.search(folder, deck)
        self.assertEqual(self.runs, [folder])


if __name__ == "__main__":
    unittest.main()
