#!/usr/bin/env bash
# Builds a binary with one planted fault or mutation: the patch is applied to
# a copy of the source (every tracked file), each .cc file it touches is
# compiled with the build tree's own flags, and the binary is linked from the
# build tree's objects with those few replaced -- so only the patched files
# recompile. The product itself has no fault switch; this is the only way a
# fault enters a binary.
# Usage: tests/faults/build_faulted.sh [--unit-tests] PATCH WORKDIR
#   -> WORKDIR/notch, or with --unit-tests WORKDIR/notch_unit_tests (a
#      mutation of the product under its own unit tests: tests/mutations)
# Exit 1, naming the patch, when it does not apply, touches no source file,
# touches a header (whose dependents this build cannot know) or a test, or
# does not compile or link.
set -u
target=notch
[ "${1:-}" = --unit-tests ] && { target=notch_unit_tests; shift; }
patch_file=$(readlink -f "$1"); work=$2
top=$(cd "$(dirname "$0")/../.." && pwd)
build=$top/build
name=$(basename "$patch_file")
die() { echo "FAULT-BUILD FAIL $name: $*" >&2; exit 1; }
[ -r "$patch_file" ] || die "cannot read the patch"
[ -x "$build/$target" ] || die "no $target in the build tree at $build (make build first)"
rm -rf "$work"; mkdir -p "$work/src" "$work/obj"
(cd "$top" && git ls-files -z --cached --others --exclude-standard | xargs -0 cp --parents -t "$work/src") || die "cannot copy the source"
(cd "$work/src" && patch -p1 --fuzz=0 --dry-run --quiet < "$patch_file" > "$work/patch.log" 2>&1) \
  || die "does not apply to this source: $(head -3 "$work/patch.log" | tr '\n' ' ')"
(cd "$work/src" && patch -p1 --fuzz=0 --quiet < "$patch_file" >> "$work/patch.log" 2>&1) || die "patch failed"
changed=$(sed -n 's|^+++ b/\([^[:space:]]*\).*|\1|p' "$patch_file")
[ -n "$changed" ] || die "touches no file"
flags() { sed -n "s|^$1 = ||p" "$build/CMakeFiles/$2/flags.make"; }
compile_one() { # compile_one SOURCE(relative) TARGETDIR -> object path
  local rel=$1 dir=$2 obj="$work/obj/$(echo "$1" | tr / _).o"
  local inc; inc=$(flags CXX_INCLUDES "$dir" | sed "s|-I$top/src|-I$work/src/src|g")
  # shellcheck disable=SC2046
  c++ $(flags CXX_DEFINES "$dir") $inc $(flags CXX_FLAGS "$dir") -c "$work/src/$rel" -o "$obj" \
    > "$work/compile.log" 2>&1 || die "does not compile: $(grep -m1 error "$work/compile.log")"
  echo "$obj"
}
declare -A replace
for f in $changed; do
  case "$f" in
    src/cli/main.cc)
      [ $target = notch ] || die "touches main.cc, which the unit tests do not link"
      replace[CMakeFiles/notch.dir/$f.o]=$(compile_one "$f" notch.dir) || exit 1 ;;
    src/*/test/*|tests/*) die "touches a test ($f): a planted fault is in the product's code" ;;
    src/*.cc) replace[CMakeFiles/notchlib.dir/$f.o]=$(compile_one "$f" notchlib.dir) || exit 1 ;;
    *.hh|*.h) die "touches a header ($f); plant the fault in a .cc file" ;;
    *) die "touches $f, which is not compiled into $target" ;;
  esac
done
# The objects the build links (its link lines name them: never a stale
# object of a source since removed), those the patch touched replaced.
objects=()
for o in $(tr ' ' '\n' < "$build/CMakeFiles/notchlib.dir/link.txt" | grep '\.o$') \
         $(tr ' ' '\n' < "$build/CMakeFiles/$target.dir/link.txt" | grep '\.o$'); do
  objects+=("${replace[$o]:-$build/$o}")
done
# The archives the target links beside its objects (gtest for the unit tests).
libs=$(tr ' ' '\n' < "$build/CMakeFiles/$target.dir/link.txt" | grep '\.a$' | grep -v libnotchlib.a)
# shellcheck disable=SC2086
c++ -O3 -DNDEBUG "${objects[@]}" $libs -o "$work/$target" -pthread > "$work/link.log" 2>&1 \
  || die "does not link: $(head -3 "$work/link.log" | tr '\n' ' ')"
echo "FAULT-BUILD OK $name: $(echo "$changed" | tr '\n' ' ')-> $work/$target (${#replace[@]} file(s) recompiled)"
