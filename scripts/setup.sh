#!/usr/bin/env bash
# ------------------------------------------------------------------
# setup.sh   installs what the build, tests and sign-off use
# ------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

# system packages
packages=(make patch)
missing=()
for package in "${packages[@]}"; do
  dpkg -s "$package" >/dev/null 2>&1 || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

# Python packages
python3 -m pip install -q --disable-pip-version-check -r requirements.txt

# tools of the machine image
for tool in signoff ngspice magic klayout openvaf; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH; this machine cannot run the sign-off" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/nonexistent}/ihp-sg13g2" ] || { echo "setup: PDK_ROOT does not hold ihp-sg13g2" >&2; exit 1; }
"${PYTHON_EXE:-/nonexistent}" -c "import klayout.db" 2>/dev/null \
  || { echo "setup: PYTHON_EXE has no klayout module, which adds rhigh's layers to the GDS" >&2; exit 1; }
echo "setup: done"
