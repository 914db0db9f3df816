#!/bin/sh
mkdir -p build/log
failed=0

step() {
    name=$1
    shift
    if "$@" >build/log/$name.log 2>&1; then
        echo "PASS $name"
    else
        echo "FAIL $name"
        tail -40 build/log/$name.log
        failed=1
    fi
}

step build make all
step tcltest make tcltest
step logictest make logictest
step plots python3 tests/cases/plots/check.py build/plots_check
step signoff make signoff
cat build/log/signoff.log
step dac_array signoff run signoff/dac_array.toml
cat build/log/dac_array.log
step disc signoff run signoff/disc.toml
cat build/log/disc.log

echo "open items (signoff/pending):"
cat signoff/pending
exit $failed
