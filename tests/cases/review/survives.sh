#!/bin/bash
# Plant a deliberate test bug in a copy and run the bench's own tests on it.
# Exit 0 when the tests catch the bug, 1 when it survives them, 2 when the copy can't be made.
set -u
patch_file=$(readlink -f "$1")
root=$(git -C "$(dirname "$0")" rev-parse --show-toplevel) || exit 2
copy=$(mktemp -d)
trap 'rm -rf "$copy"' EXIT

# copy the tracked files as they stand, and the extracted netlists
(cd "$root" && git ls-files -z | tar --null -T - -c) | tar -x -C "$copy" || exit 2
mkdir -p "$copy/build"
cp -r "$root/build/extracted" "$copy/build/" || exit 2
patch -s -p1 -d "$copy" < "$patch_file" || exit 2
echo "planted $(basename "$patch_file") in $copy"

# run the tests of the bench and its report
cd "$copy"
if PYTHONPATH=".:$root/build/pylib" "${PYTHON_EXE:-python3}" -m pytest -q -x -p no:cacheprovider \
        tests/test_seu_bench.py tests/test_seu_report.py; then
    echo "SURVIVED: every test passes with $(basename "$patch_file")"
    exit 1
fi
echo "caught: a test fails with $(basename "$patch_file")"
