#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."

cace_version=2.13.0
venv=build/venv
installed=()

# MISSING TOOLS
missing=()
for pair in tclsh:tcl magic:magic netgen:netgen-lvs ngspice:ngspice xschem:xschem make:make git:git patch:patch stdbuf:coreutils python3:python3; do
    command -v "${pair%%:*}" >/dev/null 2>&1 || missing+=("${pair#*:}")
done

if command -v tclsh >/dev/null 2>&1; then
    echo 'package require tcltest' | tclsh >/dev/null 2>&1 || missing+=(tcl)
    echo 'package require yaml' | tclsh >/dev/null 2>&1 || missing+=(tcllib)
else
    missing+=(tcllib)
fi

# Debian's python3 leaves ensurepip out unless python3-venv is installed, and
# python3 -m venv then fails.
if ! python3 -c 'import ensurepip, venv' >/dev/null 2>&1; then
    missing+=(python3-venv)
fi

# DEBIAN PACKAGES
if ((${#missing[@]})); then
    mapfile -t packages < <(printf '%s\n' "${missing[@]}" | sort -u)
    if ((EUID != 0)); then
        echo "error: missing Debian packages: ${packages[*]}" >&2
        echo "error: run tools/setup.sh as root, or install them with apt-get install ${packages[*]}" >&2
        exit 1
    fi
    apt-get update -q >/dev/null
    for package in "${packages[@]}"; do
        if apt-cache policy "$package" | grep -q 'Candidate: (none)'; then
            echo "error: $package is missing and Debian has no package for it" >&2
            exit 1
        fi
    done
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${packages[@]}" >/dev/null || {
        echo "error: apt-get install ${packages[*]} failed" >&2
        exit 1
    }
    for package in "${packages[@]}"; do
        echo "installed $package"
        installed+=("$package")
    done
fi

# Debian names its Netgen netgen-lvs, beside an unrelated mesh generator.
if ! command -v netgen >/dev/null 2>&1 && command -v netgen-lvs >/dev/null 2>&1; then
    if ((EUID != 0)); then
        echo "error: netgen is missing, run tools/setup.sh as root to link it to $(command -v netgen-lvs)" >&2
        exit 1
    fi
    ln -s "$(command -v netgen-lvs)" /usr/local/bin/netgen
    echo "linked /usr/local/bin/netgen to $(command -v netgen-lvs)"
    installed+=(netgen)
fi

if ! command -v signoff >/dev/null 2>&1; then
    echo "error: signoff is not on PATH; it is the machine's sign-off command and no package registry has it" >&2
    exit 1
fi

# CACE
cace_found=$("$venv/bin/pip" show cace 2>/dev/null | sed -n 's/^Version: //p' || true)
if [[ ! -x $venv/bin/cace || $cace_found != "$cace_version" ]]; then
    python3 -m venv --clear "$venv" || {
        echo "error: python3 -m venv $venv failed" >&2
        exit 1
    }
    "$venv/bin/pip" install -q "cace==$cace_version" || {
        echo "error: pip could not install cace==$cace_version in $venv" >&2
        exit 1
    }
    echo "installed cace $cace_version in $venv"
    installed+=("cace $cace_version")
fi

# EMPTY HOME
# xschem in batch mode exits 1 with no netlist when HOME has no .xschem folder.
if [[ ! -d ${HOME:?}/.xschem ]]; then
    mkdir -p "$HOME/.xschem"
    echo "made $HOME/.xschem"
    installed+=("$HOME/.xschem")
fi

if ((${#installed[@]})); then
    list=$(printf ', %s' "${installed[@]}")
    echo "set-up: installed ${list:2}"
else
    echo "set-up: nothing missing"
fi
