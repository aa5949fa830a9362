#!/bin/sh
# Stand-in for signoff and make in the command tests: logs its name and
# arguments, and fails when they hold the words in NORMA_STUB_FAIL
printf '%s %s\n' "$(basename "$0")" "$*" >> "$NORMA_STUB_LOG"
if [ -n "$NORMA_STUB_FAIL" ]; then
    case " $* " in
        *" $NORMA_STUB_FAIL "*)
            echo "stub: failing on '$NORMA_STUB_FAIL'" >&2
            exit 1 ;;
    esac
fi
exit 0
