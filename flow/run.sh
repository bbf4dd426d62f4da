#!/bin/sh
# Two levels of the logic through the stock OpenROAD flow
# The slice runs to its abstract views, then the top runs with them. Give "slice" or "top" to run
# one level; any further arguments go to both makes.
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
levels="slice top"
case "$1" in
  slice|top) levels=$1; shift ;;
esac
mkdir -p "$work"
for level in $levels; do
  if [ "$level" = slice ]; then
    config=$root/flow/slice.mk
    target=generate_abstract
  else
    config=$root/flow/config.mk
    target=
  fi
  echo "flow: $level into $work"
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" \
      NUM_CORES="${NUM_CORES:-4}" $target "$@"
done
