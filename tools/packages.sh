#!/usr/bin/env bash
# Machine check
# Usage: tools/packages.sh DEBIAN_PACKAGE... -- COMMAND...
set -u

packages=()
while [ $# -gt 0 ] && [ "$1" != "--" ]; do
    packages+=("$1")
    shift
done
[ $# -gt 0 ] && shift

# Install the Debian packages that are missing
missing=()
for package in "${packages[@]}"; do
    dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q 'ok installed' || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
    if [ "$(id -u)" = 0 ] && command -v apt-get >/dev/null; then
        echo "packages: installing ${missing[*]}"
        export DEBIAN_FRONTEND=noninteractive
        apt-get update -qq && apt-get install -y -qq "${missing[@]}" >/dev/null || exit 1
    else
        echo "packages: missing ${missing[*]}, install them with: sudo apt-get install -y ${missing[*]}" >&2
        exit 1
    fi
fi

# Stop on tools that no Debian package brings
# ngspice, Magic, Netgen, KLayout and signoff must be the machine's own builds, because the kit's
# set-up files and the sign-off command expect those versions.
absent=()
for command in "$@"; do
    command -v "$command" >/dev/null || absent+=("$command")
done
if [ ${#absent[@]} -gt 0 ]; then
    echo "packages: ${absent[*]} not found on PATH; they come with the machine's EDA tools, not from Debian" >&2
    exit 1
fi
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "packages: PDK_ROOT does not hold sky130A" >&2; exit 1; }
echo "packages: ${packages[*]} ${*} present"
