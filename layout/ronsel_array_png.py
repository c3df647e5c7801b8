"""Plot of the drawn source array for the documents, as make layout-plot renews it.

usage: $PYTHON_EXE layout/ronsel_array_png.py build/layout/ronsel_array.gds doc/ronsel_array_layout.png
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import layout_png  # noqa: E402

if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    layout_png.main(sys.argv[1], sys.argv[2], 360, 900, generator="layout/ronsel_array_png.py")
