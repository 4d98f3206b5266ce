#!/usr/bin/env bash
# klayout-pex needs Python 3.12 and klayout 0.30.12, while the project pins 3.11 and klayout 0.29.12,
# so it gets a venv of its own. The interpreter is named by its full path because CI runs without a HOME.
set -euo pipefail
cd "$(dirname "$0")/.."

KPEX_VERSION=0.6.12
KLAYOUT_VERSION=0.30.12
VENV=${KPEX_VENV:-.venv-kpex}
PYTHON=${KPEX_PYTHON:-/root/.pyenv/versions/3.12.1/bin/python}
STAMP=$VENV/.installed-$KPEX_VERSION-$KLAYOUT_VERSION

if [ -f "$STAMP" ] && "$VENV/bin/kpex" --help >/dev/null 2>&1; then
    exit 0
fi

if [ ! -x "$PYTHON" ]; then
    echo "kpex_venv: no Python 3.12 at $PYTHON" >&2
    exit 1
fi

if [ ! -x "$VENV/bin/python" ]; then
    "$PYTHON" -m venv "$VENV"
fi

"$VENV/bin/python" -m pip install --quiet "klayout-pex==$KPEX_VERSION" "klayout==$KLAYOUT_VERSION"

if ! "$VENV/bin/kpex" --help >/dev/null; then
    echo "kpex_venv: kpex does not run from $VENV" >&2
    exit 1
fi

rm -f "$VENV"/.installed-*
touch "$STAMP"
