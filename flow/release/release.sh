#!/usr/bin/env bash
# make release VERSION=x.y: tag vX.Y with release notes, only when reports/unmet.tsv holds no row of
# any kind (a missed figure, a thing of the specification not built, a known miss of the checks).
# With a row it refuses, names the count and the rows and exits 1; nothing is written and no tag is made.
#   release.sh VERSION check    the same checks, no notes, no tag (make release runs it first, then the
#                               full abutment matrix, flow/abut.mk abut-full, then release.sh VERSION)
set -uo pipefail
cd "$(dirname "$0")/../.."
v=${1:-} mode=${2:-tag}
[[ $v =~ ^[0-9]+\.[0-9]+$ ]] || { echo "release: VERSION must be x.y (got '$v')" >&2; exit 2; }
[ "$mode" = tag ] || [ "$mode" = check ] || { echo "release: unknown mode '$mode' (check, or none)" >&2; exit 2; }
tag=v$v
git rev-parse -q --verify "refs/tags/$tag" >/dev/null && { echo "release: tag $tag exists" >&2; exit 2; }
[ -z "$(git status --porcelain --untracked-files=no)" ] || { echo "release: the work tree has uncommitted changes" >&2; exit 2; }
# NOGATE (the exits above and the tag's): a bad version, an existing tag, uncommitted changes or
# an unreadable list are bad input; the one limit is the row count below.
rows=$(python3 flow/unmet/unmet.py rows) || exit 2
if [ "$rows" != 0 ]; then  # GATE: release_unmet (no row)
  echo "release: refused, reports/unmet.tsv holds $rows row(s):" >&2
  python3 flow/unmet/unmet.py print >&2
  exit 1
fi
[ "$mode" = tag ] || { echo "release: $tag may be tagged once the full abutment matrix passes"; exit 0; }
notes=build/release/notes-$v.md
mkdir -p build/release
{
  echo "mazebufgen $v"
  echo
  echo "Commit $(git rev-parse HEAD), $(git log -1 --format=%cd --date=short)."
  echo "reports/unmet.tsv holds no row at this commit: no figure it measures is missed, nothing is listed as not built"
  echo "and no known miss of the checks is listed (README: Unmet figures and releases)."
  echo
  echo "Cells (lib/mazebufgen.lef):"
  grep '^MACRO ' lib/mazebufgen.lef | awk '{print "- " $2}'
  echo
  echo "Views: lib/mazebufgen.lef, lib/mazebufgen__*.lib (corners: $(ls lib/*.lib | sed 's/.*__//; s/\.lib$//' | tr '\n' ' '))."
  echo "Reports: reports/speed.md, reports/physical.md, reports/set.md, reports/block.md, reports/datasheets/."
} >"$notes.tmp" && mv "$notes.tmp" "$notes"
git tag -a "$tag" -F "$notes" || { echo "release: git tag failed" >&2; rm -f "$notes"; exit 1; }
echo "release: tagged $tag; notes in $notes"
