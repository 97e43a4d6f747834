; ---------------------------------------------------------------------------
; quantified.smt2 : quantified problem that z3 answers unknown
; ---------------------------------------------------------------------------
(set-option :rlimit 20000000)
(set-option :smt.random_seed 7)
(set-option :sat.random_seed 7)
; Without MBQI and with no instances allowed, z3 cannot show the quantifier
; satisfied and gives up with "incomplete quantifiers".
(set-option :smt.mbqi false)
(set-option :smt.qi.max_instances 0)
(declare-fun f (Int) Int)
(assert (forall ((x Int)) (! (> (f x) (f (+ x 1))) :pattern ((f x)))))
(assert (= (f 0) 0))
(check-sat)
(get-info :reason-unknown)
