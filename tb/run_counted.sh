# Run a compiled testbench and read its failure count
# The caller defines fail. run_counted VVP LOG sets count from the log's last line, which
# must be its only count line. The count line is held back from stderr, so that stdout and
# stderr carry one figure between them.
run_counted() {
    local vvp=$1 log=$2 status last
    timeout 600 vvp -n "$vvp" 2>&1 | tee "$log" | grep -v '^failures = ' >&2
    status=${PIPESTATUS[0]}
    [ "$status" -eq 0 ] || fail "$(basename "$vvp" .vvp) stopped with status $status"

    last=$(grep -v '^[[:space:]]*$' "$log" | tail -n 1)
    [[ $last =~ ^failures\ =\ ([0-9]+)$ ]] || fail "$(basename "$vvp" .vvp) did not end with its failure count"
    count=${BASH_REMATCH[1]}
    [ "$(grep -c '^failures = ' "$log")" -eq 1 ] || fail "$(basename "$vvp" .vvp) printed more than one failure count"
}
