import contextlib
import io
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))

import include_order  # noqa: E402

DESIGN = """Design
======

Source layout
-------------

The order is this line::

    folder order: common measure liberty characterise check

"""

# a clean tree: every include of its own folder or a lower one, and system headers
CLEAN = {
    "common/text.h": '#pragma once\n#include <string>\n',
    "common/text.cpp": '#include "common/text.h"\n',
    "measure/table.h": '#pragma once\n#include "common/text.h"\n#include <vector>\n',
    "liberty/writer.cpp": '#include "measure/table.h"\n#include "liberty/writer.h"\n#include <nlohmann/json.hpp>\n',
    "liberty/writer.h": '#pragma once\n',
    "characterise/flow.h": '#pragma once\n#include "liberty/writer.h"\n',
    "check/cp_load.cpp": '#include "characterise/flow.h"\n#include "check/cp_load.h"\n',
    "check/cp_load.h": '#pragma once\n',
    "main.cpp": '#include "check/cp_load.h"\n#include "common/text.h"\n#include <CLI/CLI.hpp>\n',
}


class Tree:
    """A repository of a design.rst and a src/ folder, in a temporary folder."""

    def __init__(self, test, files=CLEAN, design=DESIGN):
        folder = tempfile.TemporaryDirectory()
        test.addCleanup(folder.cleanup)
        self.root = pathlib.Path(folder.name)
        (self.root / "doc").mkdir()
        if design is not None:
            (self.root / "doc" / "design.rst").write_text(design)
        for name, text in files.items():
            path = self.root / "src" / name
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)

    def run(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = include_order.main([str(self.root)])
        return status, output.getvalue()


def with_file(name, text):
    files = dict(CLEAN)
    files[name] = text
    return files


class IncludeOrder(unittest.TestCase):
    def test_clean_tree_passes(self):
        status, output = Tree(self).run()
        self.assertEqual(status, 0, output)
        self.assertIn("include_order: pass, 9 files, 9 includes", output)
        self.assertIn("common < measure < liberty < characterise < check < src/", output)

    def test_own_folder_passes_and_the_next_higher_fails(self):
        status, output = Tree(self, with_file("measure/point.h", '#include "measure/table.h"\n')).run()
        self.assertEqual(status, 0, output)
        status, output = Tree(self, with_file("measure/point.h", '#include "liberty/writer.h"\n')).run()
        self.assertEqual(status, 1, output)

    def test_higher_folder_fails_naming_file_line_and_include(self):
        text = '#pragma once\n\n#include "common/text.h"\n#include "characterise/flow.h"\n'
        status, output = Tree(self, with_file("measure/table.h", text)).run()
        self.assertEqual(status, 1, output)
        self.assertIn('src/measure/table.h:4: #include "characterise/flow.h" is of folder characterise, above measure',
                      output)
        self.assertIn("include_order: FAIL, 1 problems", output)

    def test_every_higher_include_is_named(self):
        files = with_file("common/text.cpp", '#include "check/cp_load.h"\n#include "measure/table.h"\n')
        files["liberty/writer.h"] = '#pragma once\n#include "characterise/flow.h"\n'
        status, output = Tree(self, files).run()
        self.assertEqual(status, 1, output)
        self.assertIn('src/common/text.cpp:1: #include "check/cp_load.h"', output)
        self.assertIn('src/common/text.cpp:2: #include "measure/table.h"', output)
        self.assertIn('src/liberty/writer.h:2: #include "characterise/flow.h"', output)
        self.assertIn("FAIL, 3 problems", output)

    def test_angle_include_of_our_folder_is_judged(self):
        status, output = Tree(self, with_file("common/text.h", "#include <check/cp_load.h>\n")).run()
        self.assertEqual(status, 1, output)
        self.assertIn("src/common/text.h:1: #include <check/cp_load.h> is of folder check, above common", output)

    def test_unknown_folder_fails(self):
        status, output = Tree(self, with_file("measure/table.h", '#include "study/chain.h"\n')).run()
        self.assertEqual(status, 1, output)
        self.assertIn('src/measure/table.h:1: #include "study/chain.h" is of folder study, which the order does not '
                      "know", output)

    def test_include_without_folder_fails(self):
        status, output = Tree(self, with_file("measure/table.cpp", '#include "table.h"\n')).run()
        self.assertEqual(status, 1, output)
        self.assertIn('src/measure/table.cpp:1: #include "table.h" names no folder', output)

    def test_file_in_unknown_folder_fails(self):
        status, output = Tree(self, with_file("study/chain.cpp", '#include "common/text.h"\n')).run()
        self.assertEqual(status, 1, output)
        self.assertIn("src/study/chain.cpp: folder study is not in the folder order", output)

    def test_design_without_order_line_fails(self):
        status, output = Tree(self, design="Design\n======\n\nNo order here.\n").run()
        self.assertEqual(status, 2, output)
        self.assertIn("has no 'folder order:' line", output)

    def test_missing_design_fails(self):
        status, output = Tree(self, design=None).run()
        self.assertEqual(status, 2, output)
        self.assertIn("cannot read", output)
        self.assertIn("design.rst", output)

    def test_order_given_twice_fails(self):
        status, output = Tree(self, design=DESIGN + "    folder order: common check\n").run()
        self.assertEqual(status, 2, output)
        self.assertIn("gives the folder order 2 times, at lines 9, 11", output)

    def test_garbled_order_line_fails(self):
        status, output = Tree(self, design="    folder order:\n").run()
        self.assertEqual(status, 2, output)
        self.assertIn("names no folder", output)
        status, output = Tree(self, design="    folder order: common measure common\n").run()
        self.assertEqual(status, 2, output)
        self.assertIn("names common twice", output)

    def test_missing_src_fails(self):
        status, output = Tree(self, files={}).run()
        self.assertEqual(status, 2, output)
        self.assertIn("no src folder at", output)

    def test_src_without_sources_fails(self):
        tree = Tree(self, files={"README": "nothing\n"})
        status, output = tree.run()
        self.assertEqual(status, 2, output)
        self.assertIn("no source files under", output)

    def test_command_line_exit_status(self):
        tree = Tree(self, with_file("common/text.h", '#include "check/cp_load.h"\n'))
        command = [sys.executable, str(ROOT / "tools" / "include_order.py"), str(tree.root)]
        result = subprocess.run(command, capture_output=True, text=True)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIn("src/common/text.h:1:", result.stdout)

    def test_repository_tree_passes(self):
        result = subprocess.run([sys.executable, str(ROOT / "tools" / "include_order.py")], capture_output=True,
                                text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("order common < spice < extract < cell < measure < liberty < characterise < net < study < path < "
                      "check < src/",
                      result.stdout)


if __name__ == "__main__":
    unittest.main()
