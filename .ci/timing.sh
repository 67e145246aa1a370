# Timing of the CI run, sourced by .ci/run (and by tests/test_ci_timing.py).
# The hand-over brief's CI paragraph: CI "ends within 60 minutes". Each part
# is timed; ci_report prints the parts, their seconds and the total since
# ci_start, and fails when the total exceeds CI_LIMIT_S or a part failed.
#
#   ci_start                  start the clock (or take ASTER_CI_START_EPOCH,
#                             whole seconds since the epoch: tests set the
#                             start back to try the bound; read only here)
#   ci_part NAME CMD [ARG..]  run CMD, record NAME, its seconds and status;
#                             returns CMD's status
#   ci_report                 print the table; non-zero past the bound or
#                             when a part failed

readonly CI_LIMIT_S=3600

ci_start() {
  if [ -n "${ASTER_CI_START_EPOCH+set}" ]; then
    if ! [[ "$ASTER_CI_START_EPOCH" =~ ^[0-9]+$ ]] || [ "$ASTER_CI_START_EPOCH" -gt "$(date +%s)" ]; then
      echo "CI: ASTER_CI_START_EPOCH is not a past time in whole seconds: '$ASTER_CI_START_EPOCH'" >&2
      return 2
    fi
    CI_T0=$ASTER_CI_START_EPOCH
  else
    CI_T0=$(date +%s)
  fi
  CI_NAMES=()
  CI_SECS=()
  CI_STATES=()
}

ci_part() {
  local name=$1 t0 rc=0
  shift
  t0=$(date +%s)
  echo "CI: part '$name': $*"
  "$@" || rc=$?
  CI_NAMES+=("$name")
  CI_SECS+=("$(( $(date +%s) - t0 ))")
  if [ "$rc" -eq 0 ]; then CI_STATES+=("ok"); else CI_STATES+=("FAILED (exit $rc)"); fi
  return "$rc"
}

ci_report() {
  local i total failed=0
  total=$(( $(date +%s) - CI_T0 ))
  echo
  printf '%-24s %8s  %s\n' "part" "seconds" "state"
  for i in "${!CI_NAMES[@]}"; do
    printf '%-24s %8s  %s\n' "${CI_NAMES[$i]}" "${CI_SECS[$i]}" "${CI_STATES[$i]}"
    [ "${CI_STATES[$i]}" = "ok" ] || failed=1
  done
  printf '%-24s %8s  %s\n' "total" "$total" "limit $CI_LIMIT_S"
  if [ "$total" -gt "$CI_LIMIT_S" ]; then
    echo "CI: FAILED: the run took $total s, which exceeds the 60-minute bound ($CI_LIMIT_S s)" >&2
    return 1
  fi
  if [ "$failed" -ne 0 ]; then
    echo "CI: FAILED: a part failed" >&2
    return 1
  fi
  echo "CI: every part passed within the 60-minute bound ($total of $CI_LIMIT_S s)"
}
