#!/usr/bin/env bash
# Installs the named tools where they are missing: Debian packages, and pytest from PyPI.
set -euo pipefail

package_for() {
  case "$1" in
    make) echo make ;;
    python3) echo "python3 python3-pip" ;;
    patch) echo patch ;;
    git) echo git ;;
    ngspice) echo ngspice ;;
    xschem) echo xschem ;;
    klayout) echo klayout ;;
    netgen) echo netgen-lvs ;;
    iverilog) echo iverilog ;;
    verilator) echo verilator ;;
    yosys) echo yosys ;;
    time) echo time ;;
    *) echo "" ;;
  esac
}

missing_packages=""
unpackaged=""
for tool in "$@"; do
  case "$tool" in
    pytest)
      continue ;;
    time)
      [ -x /usr/bin/time ] && continue ;;
    *)
      command -v "$tool" >/dev/null 2>&1 && continue ;;
  esac
  package=$(package_for "$tool")
  if [ -n "$package" ]; then
    missing_packages="$missing_packages $package"
  else
    unpackaged="$unpackaged $tool"
  fi
done

if [ -n "$missing_packages" ]; then
  echo "setup: installing$missing_packages"
  sudo=""
  [ "$(id -u)" -eq 0 ] || sudo="sudo"
  $sudo apt-get update -qq
  DEBIAN_FRONTEND=noninteractive $sudo apt-get install -y -qq $missing_packages
fi

for tool in "$@"; do
  if [ "$tool" = pytest ]; then
    python3 -c "import pytest" 2>/dev/null && continue
    echo "setup: installing pytest"

    # A distribution's own Python refuses pip outside a virtual environment
    # ("externally-managed-environment"), so its packaged pytest is taken there.
    if ! python3 -m pip install --quiet --disable-pip-version-check pytest; then
      echo "setup: pip refused, installing python3-pytest"
      sudo=""
      [ "$(id -u)" -eq 0 ] || sudo="sudo"
      $sudo apt-get update -qq
      DEBIAN_FRONTEND=noninteractive $sudo apt-get install -y -qq python3-pytest
    fi
  fi
done

# signoff, Magic, OpenROAD with its flow scripts and the kit come with the machine, never from a registry
status=0
for tool in $unpackaged; do
  echo "setup: $tool is not installed and has no package here"
  status=1
done
for tool in "$@"; do
  case " $unpackaged " in *" $tool "*) continue ;; esac
  case "$tool" in
    pytest) python3 -c "import pytest" 2>/dev/null || { echo "setup: pytest did not install"; status=1; } ;;
    time) [ -x /usr/bin/time ] || { echo "setup: /usr/bin/time did not install"; status=1; } ;;
    *) command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool did not install"; status=1; } ;;
  esac
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
  echo "setup: PDK_ROOT must name the folder that holds sky130A"
  status=1
fi
exit $status
