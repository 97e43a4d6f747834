; ---------------------------------------------------------------------------
; syntax_error.smt2 : problem with a stray parenthesis
; ---------------------------------------------------------------------------
(set-option :rlimit 20000000)
(set-option :smt.random_seed 7)
(set-option :sat.random_seed 7)
(declare-const x Int)
)
(assert (> x 0))
(check-sat)
(get-info :reason-unknown)
