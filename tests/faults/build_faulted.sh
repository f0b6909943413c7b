#!/usr/bin/env bash
# Builds notch with one planted fault: the patch is applied to a copy of the
# source (every tracked file), each .cc file it touches is compiled with the
# build tree's own flags, and the faulted binary is linked from the build
# tree's objects with those few replaced -- so only the patched files
# recompile. The product itself has no fault switch; this is the only way a
# fault enters a binary.
# Usage: tests/faults/build_faulted.sh PATCH WORKDIR   -> WORKDIR/notch
# Exit 1, naming the patch, when it does not apply, touches no source file,
# touches a header (whose dependents this build cannot know), or does not
# compile or link.
set -u
patch_file=$(readlink -f "$1"); work=$2
top=$(cd "$(dirname "$0")/../.." && pwd)
build=$top/build
name=$(basename "$patch_file")
die() { echo "FAULT-BUILD FAIL $name: $*" >&2; exit 1; }
[ -r "$patch_file" ] || die "cannot read the patch"
[ -x "$build/notch" ] || die "no build tree at $build (make build first)"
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
    src/cli/main.cc) replace[CMakeFiles/notch.dir/$f.o]=$(compile_one "$f" notch.dir) || exit 1 ;;
    src/*/test/*) die "touches a unit test ($f): a planted fault is in the product's code" ;;
    src/*.cc) replace[CMakeFiles/notchlib.dir/$f.o]=$(compile_one "$f" notchlib.dir) || exit 1 ;;
    *.hh|*.h) die "touches a header ($f); plant the fault in a .cc file" ;;
    *) die "touches $f, which is not compiled into notch" ;;
  esac
done
objects=()
while IFS= read -r o; do
  rel=${o#"$build"/}
  objects+=("${replace[$rel]:-$o}")
done < <(find "$build/CMakeFiles/notchlib.dir" "$build/CMakeFiles/notch.dir" -name '*.o' | sort)
c++ -O3 -DNDEBUG "${objects[@]}" -o "$work/notch" -pthread > "$work/link.log" 2>&1 \
  || die "does not link: $(head -3 "$work/link.log" | tr '\n' ' ')"
echo "FAULT-BUILD OK $name: $(echo "$changed" | tr '\n' ' ')-> $work/notch (${#replace[@]} file(s) recompiled)"
