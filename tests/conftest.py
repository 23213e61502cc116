import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

# The package of this tree goes ahead of the editable install, because signoff runs the tests of
# a planted fault in a patched copy of the project.
sys.path.insert(0, ROOT)
