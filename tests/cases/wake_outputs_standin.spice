.param wake_release_tau=100n ; OUT follows its latch from tau*ln(2) after PD falls
.param wake_glitch_tau=0 ; OUT high from PD falling until tau*ln(2) after it

* OUTPUT STAGE
* Low in power-down. After PD falls OUT is high while the glitch lasts, then
* follows the sign of INP - INM once the release has come, and is low
* before it. Each time is where a first-order lag of PD crosses VDD/2.
.subckt output_stage INP INM PD OUT AVDD AVSS
BON ON_DRIVE AVSS V = max(v(AVDD, AVSS) - v(PD, AVSS), 0)
RRELEASE ON_DRIVE RELEASE 1k
CRELEASE RELEASE AVSS {max(wake_release_tau, 1e-12)/1k}
RGLITCH ON_DRIVE GLITCH 1k
CGLITCH GLITCH AVSS {max(wake_glitch_tau, 1e-12)/1k}
BOUT DRIVE AVSS V = v(AVDD, AVSS) * (1 - u(v(PD, AVSS) - v(AVDD, AVSS)/2))
+ * max(1 - u(v(GLITCH, AVSS) - v(AVDD, AVSS)/2),
+       u(v(RELEASE, AVSS) - v(AVDD, AVSS)/2) * u(v(INP, AVSS) - v(INM, AVSS)))
ROUT DRIVE OUT 1k
COUT OUT AVSS 0.5p
.ends output_stage
