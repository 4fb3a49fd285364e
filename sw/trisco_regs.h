/* Trisco register map */
#ifndef TRISCO_REGS_H
#define TRISCO_REGS_H

/* Offsets */
#define TRISCO_ID        0x00u
#define TRISCO_CTRL      0x04u
#define TRISCO_STATUS    0x08u
#define TRISCO_IRQ       0x0Cu
#define TRISCO_IRQ_EN    0x10u
#define TRISCO_BAND      0x14u
#define TRISCO_ACQ_COEF  0x18u
#define TRISCO_BB_COEF   0x1Cu
#define TRISCO_GEARS     0x20u
#define TRISCO_REVERSALS 0x24u
#define TRISCO_LOCK_CFG  0x28u
#define TRISCO_CODES     0x2Cu
#define TRISCO_INTEG     0x30u

#define TRISCO_ID_VALUE  0x54520001u

/* Fields as shift and mask */
#define TRISCO_FIELD(value, name) (((value) >> name##_SHIFT) & name##_MASK)
#define TRISCO_PUT(value, name) (((uint32_t)(value) & name##_MASK) << name##_SHIFT)

/* CTRL */
#define TRISCO_CTRL_ENABLE      (1u << 0)
#define TRISCO_CTRL_BIAS_EN     (1u << 1)
#define TRISCO_CTRL_SEARCH_EN   (1u << 2)
#define TRISCO_CTRL_RELOCK      (1u << 3)
#define TRISCO_CTRL_RECENTRE_EN (1u << 4)

/* STATUS */
#define TRISCO_STATUS_LOCK         (1u << 0)
#define TRISCO_STATUS_REF_LOST     (1u << 1)
#define TRISCO_STATUS_BAND_FAIL    (1u << 2)
#define TRISCO_STATUS_DCO_DEAD     (1u << 3)
#define TRISCO_STATUS_GEAR_TIMEOUT (1u << 4)
#define TRISCO_STATUS_PENDING      (1u << 5)
#define TRISCO_STATUS_SNAP_TIMEOUT (1u << 6)
#define TRISCO_STATUS_RUNNING      (1u << 7)
#define TRISCO_STATUS_FAIL_CAUSE_SHIFT   8
#define TRISCO_STATUS_FAIL_CAUSE_MASK    0x7u
#define TRISCO_STATUS_TIMEOUT_GEAR_SHIFT 12
#define TRISCO_STATUS_TIMEOUT_GEAR_MASK  0x3u
#define TRISCO_STATUS_RECENTRING   (1u << 14)

/* Time-out causes */
#define TRISCO_TIMEOUT_GEAR_A   0u
#define TRISCO_TIMEOUT_GEAR_B   1u
#define TRISCO_TIMEOUT_GEAR_C   2u
#define TRISCO_TIMEOUT_ACQUIRE  3u

/* Band search failure causes */
#define TRISCO_CAUSE_NONE       0u
#define TRISCO_CAUSE_NO_DCO     1u
#define TRISCO_CAUSE_LOW_END    2u
#define TRISCO_CAUSE_HIGH_END   3u
#define TRISCO_CAUSE_REACH      4u

/* IRQ and IRQ_EN */
#define TRISCO_IRQ_LOCK_CHANGE  (1u << 0)
#define TRISCO_IRQ_REF_LOST     (1u << 1)
#define TRISCO_IRQ_BAND_FAIL    (1u << 2)
#define TRISCO_IRQ_GEAR_TIMEOUT (1u << 3)
#define TRISCO_IRQ_DCO_DEAD     (1u << 4)
#define TRISCO_IRQ_ALL          0x1Fu

/* BAND */
#define TRISCO_BAND_BAND_SHIFT 0
#define TRISCO_BAND_BAND_MASK  0xFu

/* ACQ_COEF */
#define TRISCO_ACQ_WORD_SHIFT  0
#define TRISCO_ACQ_WORD_MASK   0x3Fu
#define TRISCO_ACQ_ALPHA_SHIFT 8
#define TRISCO_ACQ_ALPHA_MASK  0x7u
#define TRISCO_ACQ_BETA_SHIFT  12
#define TRISCO_ACQ_BETA_MASK   0x3u
#define TRISCO_ACQ_RATIO_SHIFT 16
#define TRISCO_ACQ_RATIO_MASK  0x3Fu

/* BB_COEF */
#define TRISCO_BB_ALPHA_A_SHIFT 0
#define TRISCO_BB_ALPHA_A_MASK  0xFu
#define TRISCO_BB_ALPHA_B_SHIFT 4
#define TRISCO_BB_ALPHA_B_MASK  0xFu
#define TRISCO_BB_ALPHA_C_SHIFT 8
#define TRISCO_BB_ALPHA_C_MASK  0xFu
#define TRISCO_BB_ALPHA_T_SHIFT 12
#define TRISCO_BB_ALPHA_T_MASK  0xFu
#define TRISCO_BB_UNITS_SHIFT   16
#define TRISCO_BB_UNITS_MASK    0xFu
#define TRISCO_BB_STEP_A_SHIFT  20
#define TRISCO_BB_STEP_A_MASK   0x7u
#define TRISCO_BB_INTEG_SHIFT   24
#define TRISCO_BB_INTEG_MASK    0xFFu

/* GEARS and REVERSALS, one byte a gear; a reversal count written under 8 is stored as 8 */
#define TRISCO_GEAR_A_SHIFT 0
#define TRISCO_GEAR_A_MASK  0xFFu
#define TRISCO_GEAR_B_SHIFT 8
#define TRISCO_GEAR_B_MASK  0xFFu
#define TRISCO_GEAR_C_SHIFT 16
#define TRISCO_GEAR_C_MASK  0xFFu

/* LOCK_CFG */
#define TRISCO_LOCK_HOLD_SHIFT 0
#define TRISCO_LOCK_HOLD_MASK  0x1FFu
#define TRISCO_LOCK_RUN_SHIFT  16
#define TRISCO_LOCK_RUN_MASK   0x3Fu
#define TRISCO_LOSS_RUN_SHIFT  24
#define TRISCO_LOSS_RUN_MASK   0x7Fu

/* CODES and INTEG */
#define TRISCO_CODES_BAND_SHIFT  0
#define TRISCO_CODES_BAND_MASK   0xFu
#define TRISCO_CODES_ACQ_SHIFT   4
#define TRISCO_CODES_ACQ_MASK    0x3Fu
#define TRISCO_CODES_DAC_SHIFT   10
#define TRISCO_CODES_DAC_MASK    0xFu
#define TRISCO_CODES_TRIM_SHIFT  14
#define TRISCO_CODES_TRIM_MASK   0x1Fu
#define TRISCO_CODES_GEAR_SHIFT  19
#define TRISCO_CODES_GEAR_MASK   0x3u
#define TRISCO_CODES_BETA_SHIFT  21
#define TRISCO_CODES_BETA_MASK   0xFu
#define TRISCO_CODES_STATE_SHIFT 25
#define TRISCO_CODES_STATE_MASK  0x7u
#define TRISCO_CODES_STALE       (1u << 31)
#define TRISCO_INTEG_SHIFT       0
#define TRISCO_INTEG_MASK        0x3FFFFu

#endif
