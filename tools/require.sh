#!/usr/bin/env bash
# Usage: tools/require.sh COMMAND DEBIAN_PACKAGE
set -euo pipefail
command -v "$1" >/dev/null 2>&1 && exit 0

# Root installs directly, anyone else through sudo.
run=()
if [ "$(id -u)" -ne 0 ]; then
  if ! command -v sudo >/dev/null 2>&1; then
    echo "require: $1 is missing and there is no sudo to install $2" >&2
    exit 1
  fi
  run=(sudo)
fi
export DEBIAN_FRONTEND=noninteractive
"${run[@]}" apt-get update -q
"${run[@]}" apt-get install -y -q "$2"
command -v "$1" >/dev/null 2>&1 || { echo "require: $2 did not provide $1" >&2; exit 1; }
