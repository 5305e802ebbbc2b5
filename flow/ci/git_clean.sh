#!/bin/sh
# git_clean.sh [DIR]: the checkout (default: this one) as git found it: no tracked file changed and
# no file that .gitignore does not hide (a run writes only under build/ and the ignored user's
# folder cells/; the committed lib/ and reports/ are rewritten only by the targets that own them,
# which CI does not run or which leave them equal).
d=${1:-$(cd "$(dirname "$0")/../.." && pwd)}
# GATE: gitclean_input_refused (a folder that is not a git checkout: one line, status 2, never a pass)
git -C "$d" rev-parse --git-dir >/dev/null 2>&1 || { echo "gitclean: $d is not a git checkout"; exit 2; }
changes=$(git -C "$d" status --porcelain --untracked-files=all)
n=$(printf '%s' "$changes" | grep -c .)
# GATE: git_clean (a count: changed or untracked files after the run; limit 0)
if [ "$n" -gt 0 ]; then
  echo "gitclean: FAIL $n files changed or not ignored: $(echo "$changes" | head -5 | tr '\n' ';')"
  exit 1
fi
echo "gitclean: PASS the checkout is as committed"
