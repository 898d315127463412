# ==============================================================================
# conftest.py             import paths for the project's own tests
# ==============================================================================
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
for folder in ("benches", "tools", "production", "model"):
    sys.path.insert(0, os.path.join(ROOT, folder))
