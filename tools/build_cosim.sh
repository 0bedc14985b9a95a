#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# build_cosim.sh    Verilator d_cosim library of the control logic
# ------------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
out="$root/build/cosim"
library="$out/snepll_cosim.so"

for command in ngspice verilator g++ make; do
    if ! command -v "$command" > /dev/null; then
        echo "build_cosim.sh: $command is not installed" >&2
        exit 1
    fi
done

# Fresh folder
# vlnggen refuses to run beside a stale inputs.h. It names its output after
# the first argument ending in .v, so with .sv sources it writes a bare .so
# and _obj_dir, and the library is renamed below.
rm -rf "$out"
mkdir -p "$out"
cd "$out"

# Sources, from the list beside them
mapfile -t sources < <(sed -e 's#//.*##' -e 's/[[:space:]]//g' -e '/^$/d' -e "s#^#$root/rtl/#" "$root/rtl/sources.f")
if [[ ${#sources[@]} -eq 0 ]]; then
    echo "build_cosim.sh: rtl/sources.f lists no source" >&2
    exit 1
fi

ngspice vlnggen -- --top-module snepll_cosim --build-jobs 1 \
    "${sources[@]}" "$root/rtl/snepll_cosim.sv" > vlnggen.log 2>&1 || true

# ngspice scripts end with status 0 even when a step fails
if [[ ! -f ./.so ]]; then
    echo "build_cosim.sh: vlnggen made no library, see $out/vlnggen.log" >&2
    tail -n 20 vlnggen.log >&2
    exit 1
fi
mv .so "$library"

# Port check
# The shim shifts an int to reach each bit, so a vector must stay within 31
# bits, and the wrapper must show exactly one vector each way.
expect_vector() {
    local header="_obj_dir/$1.h" vector="$2"
    if [[ $(grep -c VL_DATA "$header") -ne 1 ]] || ! grep -q "$vector" "$header"; then
        echo "build_cosim.sh: $header does not hold exactly $vector" >&2
        exit 1
    fi
}
expect_vector inputs "in_bits,18,0"
expect_vector outputs "out_bits,27,0"

echo "$library"
