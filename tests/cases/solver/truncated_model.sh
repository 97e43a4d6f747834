#!/bin/sh
# ---------------------------------------------------------------------------
# truncated_model.sh : fake solver printing a model cut short
# ---------------------------------------------------------------------------
cat <<'OUTPUT'
sat
(:reason-unknown "")
(:rlimit-count 68
 :total-time   0.03)
(
  (define-fun x () Int
    3)
  (define-fun b () Bool
OUTPUT
