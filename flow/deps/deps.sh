#!/usr/bin/env bash
# What the project needs beyond its sources, on a machine that has only the image.
#   flow/deps/deps.sh            install what is missing, then check
#   flow/deps/deps.sh --check    check only: install nothing, touch no venv
# 1. Debian packages (debian.tsv): installed with apt-get when missing (as root; otherwise named).
# 2. Python packages (requirements.txt): into the project's own virtual environment build/venv, never
#    into the machine's interpreter; made again when requirements.txt changes. The flow puts
#    build/venv/bin first on PATH (flow/env.mk, .ci/run).
# 3. The image's EDA tools (tools.tsv), the kit (sky130A under PDK_ROOT) and the OpenROAD flow
#    (FLOW_HOME): not installable here; what is missing is named in one line.
# DEPS_DEBIAN and DEPS_TOOLS name other tables (tests/ci_test.sh).
set -u
HERE=$(cd "$(dirname "$0")" && pwd)
ROOT=$(cd "$HERE/../.." && pwd)
DEBIAN=${DEPS_DEBIAN:-$HERE/debian.tsv}
TOOLS=${DEPS_TOOLS:-$HERE/tools.tsv}
VENV=$ROOT/build/venv
check=0
case "${1:-}" in
  --check) check=1 ;;
  "") ;;
  *) echo "deps: unknown option '$1' (usage: deps.sh [--check])"; exit 2 ;;
esac
for f in "$DEBIAN" "$TOOLS"; do [ -r "$f" ] || { echo "deps: cannot read $f"; exit 2; }; done
# the logs below go to build/, which a fresh clone does not have (README's first command runs this first)
[ $check = 1 ] || mkdir -p "$ROOT/build"

rows() { grep -v '^#' "$1" | tail -n +2; }   # the table without comments and header
have() {  # HOW WHAT: is it there?
  case $1 in
    command) command -v "$2" >/dev/null 2>&1 ;;
    header) printf '#include <%s>\n' "$2" | g++ -std=c++17 -fsyntax-only -x c++ - >/dev/null 2>&1 ;;
    module) python3 -c "import $2" >/dev/null 2>&1 ;;
    *) echo "deps: $DEBIAN: unknown check '$1'" >&2; return 1 ;;
  esac
}
missing_debian() {
  rows "$DEBIAN" | while IFS=$'\t' read -r how what pkg; do have "$how" "$what" || echo "$pkg"; done | sort -u | tr '\n' ' '
}

# 1. Debian packages
pkgs=$(missing_debian)
if [ -n "$pkgs" ] && [ $check = 0 ]; then
  if [ "$(id -u)" = 0 ] && command -v apt-get >/dev/null; then
    echo "deps: installing Debian packages: $pkgs"
    # shellcheck disable=SC2086
    { DEBIAN_FRONTEND=noninteractive apt-get update -qq && \
      DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends $pkgs; } >"$ROOT/build/apt.log" 2>&1 ||
      echo "deps: apt-get failed (see build/apt.log)"
    pkgs=$(missing_debian)
  else
    echo "deps: not root (or no apt-get): run  apt-get install $pkgs"
  fi
fi

# 2. the project's Python packages, in its own venv
venv_ok=1
if [ $check = 0 ] && [ -z "$pkgs" ]; then
  if ! cmp -s "$ROOT/requirements.txt" "$VENV/requirements.txt"; then
    echo "deps: Python packages of requirements.txt into build/venv"
    rm -rf "$VENV"
    # pip (also the one ensurepip runs inside venv) asks rustc its version for its user agent: the
    # machine's rustup proxy would write its settings into HOME, so it gets a folder under build/
    # instead; pip's cache goes there too
    # (a PIP_CACHE_DIR given by the caller is kept: tests/ci_test.sh's fresh copy reuses this checkout's)
    export RUSTUP_HOME="$ROOT/build/cache/rustup" PIP_CACHE_DIR="${PIP_CACHE_DIR:-$ROOT/build/cache/pip}"
    if python3 -m venv "$VENV" >"$ROOT/build/pip.log" 2>&1 &&
       "$VENV/bin/python3" -m pip install -q --disable-pip-version-check -r "$ROOT/requirements.txt" \
         >>"$ROOT/build/pip.log" 2>&1; then
      cp "$ROOT/requirements.txt" "$VENV/requirements.txt"
    else
      venv_ok=0
    fi
  fi
fi

# 3. tools of the image, the kit, the flow: one line naming everything missing
miss=()
for p in $pkgs; do miss+=("$p (Debian package)"); done
[ $venv_ok = 1 ] || miss+=("the Python packages of requirements.txt (see build/pip.log)")
while IFS=$'\t' read -r tool _; do
  command -v "$tool" >/dev/null 2>&1 || miss+=("$tool (tool of the image)")
done < <(rows "$TOOLS")
k=${PDK_ROOT:-}
if [ -z "$k" ] || [ ! -d "$k/sky130A/libs.tech" ] || [ ! -d "$k/sky130A/libs.ref/sky130_fd_sc_hd" ]; then
  miss+=("nokit: sky130A with sky130_fd_sc_hd under PDK_ROOT='$k'")
fi
[ -n "${FLOW_HOME:-}" ] && [ -d "$FLOW_HOME/platforms/sky130hd" ] ||
  miss+=("the OpenROAD flow (FLOW_HOME='${FLOW_HOME:-}' has no platforms/sky130hd)")
# GATE: deps_missing (the flag: anything the project needs is missing)
if [ ${#miss[@]} -gt 0 ]; then
  ( IFS=';'; echo "deps: MISSING ${miss[*]}" | sed 's/;/; /g' )
  exit 1
fi
echo "deps: ok (Debian packages, $(rows "$TOOLS" | wc -l) tools of the image, the kit, the flow$([ $check = 0 ] && echo ', build/venv'))"
