# Checks and settings shared by netlist.sh and picture.sh, sourced with
# $here set to this folder

fail() {
    echo "$(basename "$0"): $*" >&2
    exit 1
}

# kit and tools
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -n "${PDK:-}" ] || fail "PDK is not set"
kit_rc=$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc
[ -f "$kit_rc" ] || fail "no xschemrc at $kit_rc (PDK_ROOT=$PDK_ROOT, PDK=$PDK)"
command -v xschem > /dev/null || fail "xschem is not on PATH"
schematic=$here/txdriver.sch
[ -f "$schematic" ] || fail "no schematic at $schematic"

scratch=()
trap 'rm -rf "${scratch[@]}"' EXIT

# xschem keeps its state in ~/.xschem. Runs started together can end without
# a netlist when that folder is missing, so it is made first, and an unset or
# empty HOME is replaced by a scratch folder.
if [ -z "${HOME:-}" ]; then
    HOME=$(mktemp -d)
    scratch+=("$HOME")
    export HOME
fi
mkdir -p "$HOME/.xschem" || fail "cannot make $HOME/.xschem"

# Batch run without a display; xschem gets no standard input.
run_xschem() {
    xschem -q -x --rcfile "$here/xschemrc" "$@" < /dev/null
}
