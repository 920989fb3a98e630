gcnt: yl_gcnt alone on kit-cell taps: counts at the fastest turn, a long hold, resets and the least clock pulse
* ------------------------------------------------------------------------------------------------------------------
* gcnt.sp   turn counter: count, hold, reset, least pulse
* ------------------------------------------------------------------------------------------------------------------
* The schedule is PLAN in benches/gcnt_post.py, which writes the sources below and reads gcnt.raw after the run
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---- supply: ideal source behind the package's 1 ohm, with the IP's vddd decoupling --------------------------------
vsup vs 0 {vdd}
rsup vs vddd 1
xdec vddd 0 yl_decap

* ---- sources: tap from a kit clkbuf_2 and tapb from a kit clkinv_2 on one source (phases within 11 ps of the
* source's at ss, -40 C, where a buf_2 and an inv_2 moved them 26 and 60 ps), st and rst through kit buf_2 ---------
vtap stap 0 pwl(0 {vdd} 10470p {vdd} 10530p 0 10740p 0 10800p {vdd} 11010p {vdd} 11070p 0 16510p 0 16570p {vdd}
+ 22010p {vdd} 22070p 0 22280p 0 22340p {vdd} 22550p {vdd} 22610p 0 28050p 0 28110p {vdd} 28320p {vdd} 28380p 0
+ 28590p 0 28650p {vdd} 28860p {vdd} 28920p 0 29130p 0 29190p {vdd} 29400p {vdd} 29460p 0 29670p 0 29730p {vdd}
+ 35170p {vdd} 35230p 0 35440p 0 35500p {vdd} 35710p {vdd} 35770p 0 41210p 0 41270p {vdd} 41480p {vdd} 41540p 0
+ 41750p 0 41810p {vdd} 42020p {vdd} 42080p 0 42290p 0 42350p {vdd} 42560p {vdd} 42620p 0 42830p 0 42890p {vdd}
+ 43100p {vdd} 43160p 0 43370p 0 43430p {vdd} 43640p {vdd} 43700p 0 43910p 0 43970p {vdd} 44180p {vdd} 44240p 0
+ 44450p 0 44510p {vdd} 49950p {vdd} 50010p 0 50220p 0 50280p {vdd} 50490p {vdd} 50550p 0 55990p 0 56050p {vdd}
+ 56260p {vdd} 56320p 0 56530p 0 56590p {vdd} 56800p {vdd} 56860p 0 57070p 0 57130p {vdd} 57340p {vdd} 57400p 0
+ 57610p 0 57670p {vdd} 57880p {vdd} 57940p 0 58150p 0 58210p {vdd} 58420p {vdd} 58480p 0 58690p 0 58750p {vdd}
+ 58960p {vdd} 59020p 0 59230p 0 59290p {vdd} 59500p {vdd} 59560p 0 59770p 0 59830p {vdd} 60040p {vdd} 60100p 0
+ 60310p 0 60370p {vdd} 60580p {vdd} 60640p 0 60850p 0 60910p {vdd} 61120p {vdd} 61180p 0 61390p 0 61450p {vdd}
+ 61660p {vdd} 61720p 0 61930p 0 61990p {vdd} 62200p {vdd} 62260p 0 62470p 0 62530p {vdd} 62740p {vdd} 62800p 0
+ 63010p 0 63070p {vdd} 63280p {vdd} 63340p 0 63550p 0 63610p {vdd} 69050p {vdd} 69110p 0 69320p 0 69380p {vdd}
+ 69590p {vdd} 69650p 0 75090p 0 75150p {vdd} 75360p {vdd} 75420p 0 75630p 0 75690p {vdd} 75900p {vdd} 75960p 0
+ 76170p 0 76230p {vdd} 76440p {vdd} 76500p 0 76710p 0 76770p {vdd} 76980p {vdd} 77040p 0 77250p 0 77310p {vdd}
+ 77520p {vdd} 77580p 0 77790p 0 77850p {vdd} 78060p {vdd} 78120p 0 78330p 0 78390p {vdd} 78600p {vdd} 78660p 0
+ 78870p 0 78930p {vdd} 79140p {vdd} 79200p 0 79410p 0 79470p {vdd} 79680p {vdd} 79740p 0 79950p 0 80010p {vdd}
+ 80220p {vdd} 80280p 0 80490p 0 80550p {vdd} 80760p {vdd} 80820p 0 81030p 0 81090p {vdd} 81300p {vdd} 81360p 0
+ 81570p 0 81630p {vdd} 3092570p {vdd} 3092630p 0 3092840p 0 3092900p {vdd} 3093110p {vdd} 3093170p 0
+ 3093380p 0 3093440p {vdd} 3093650p {vdd} 3093710p 0 3093920p 0 3093980p {vdd} 3094190p {vdd} 3094250p 0
+ 3094460p 0 3094520p {vdd} 3094730p {vdd} 3094790p 0 3095000p 0 3095060p {vdd} 3095270p {vdd} 3095330p 0
+ 3095540p 0 3095600p {vdd} 3095810p {vdd} 3095870p 0 3096080p 0 3096140p {vdd} 3096350p {vdd} 3096410p 0
+ 3096620p 0 3096680p {vdd} 3096890p {vdd} 3096950p 0 3097160p 0 3097220p {vdd} 3097430p {vdd} 3097490p 0
+ 3097700p 0 3097760p {vdd} 3097970p {vdd} 3098030p 0 3098240p 0 3098300p {vdd} 3098510p {vdd} 3098570p 0
+ 3098780p 0 3098840p {vdd} 3099050p {vdd} 3099110p 0 3099320p 0 3099380p {vdd} 3099590p {vdd} 3099650p 0
+ 3099860p 0 3099920p {vdd} 3100130p {vdd} 3100190p 0 3100400p 0 3100460p {vdd} 3100670p {vdd} 3100730p 0
+ 3100940p 0 3101000p {vdd} 3101210p {vdd} 3101270p 0 3101480p 0 3101540p {vdd} 3101750p {vdd} 3101810p 0
+ 3102020p 0 3102080p {vdd} 3102290p {vdd} 3102350p 0 3107790p 0 3107850p {vdd} 3113290p {vdd} 3113350p 0
+ 3113560p 0 3113620p {vdd} 3113830p {vdd} 3113890p 0 3114100p 0 3114160p {vdd} 3114370p {vdd} 3114430p 0
+ 3114640p 0 3114700p {vdd} 3114910p {vdd} 3114970p 0 3115180p 0 3115240p {vdd} 3115450p {vdd} 3115510p 0
+ 3115720p 0 3115780p {vdd} 3115990p {vdd} 3116050p 0 3121790p 0 3121850p {vdd} 3130990p {vdd} 3131050p 0
+ 3131260p 0 3131320p {vdd} 3136760p {vdd} 3136820p 0 3137030p 0 3137090p {vdd} 3137300p {vdd} 3137360p 0
+ 3137570p 0 3137630p {vdd} 3137840p {vdd} 3137900p 0 3138110p 0 3138170p {vdd} 3138380p {vdd} 3138440p 0
+ 3138650p 0 3138710p {vdd} 3138920p {vdd} 3138980p 0 3139190p 0 3139250p {vdd} 3139460p {vdd} 3139520p 0
+ 3139730p 0 3139790p {vdd} 3140000p {vdd} 3140060p 0 3140270p 0 3140330p {vdd} 3140540p {vdd} 3140600p 0
+ 3140810p 0 3140870p {vdd} 3141080p {vdd} 3141140p 0 3141350p 0 3141410p {vdd} 3141620p {vdd} 3141680p 0
+ 3141890p 0 3141950p {vdd} 3142160p {vdd} 3142220p 0 3142430p 0 3142490p {vdd} 3142700p {vdd} 3142760p 0
+ 3142970p 0 3143030p {vdd} 3143240p {vdd} 3143300p 0 3143510p 0 3143570p {vdd} 3143780p {vdd} 3143840p 0
+ 3144050p 0 3144110p {vdd} 3144320p {vdd} 3144380p 0 3144590p 0 3144650p {vdd} 3144860p {vdd} 3144920p 0
+ 3145130p 0 3145190p {vdd} 3145400p {vdd} 3145460p 0 3145670p 0 3145730p {vdd} 3145940p {vdd} 3146000p 0
+ 3146210p 0 3146270p {vdd} 3146480p {vdd} 3146540p 0 3146750p 0 3146810p {vdd} 3147020p {vdd} 3147080p 0
+ 3147290p 0 3147350p {vdd} 3147560p {vdd} 3147620p 0 3147830p 0 3147890p {vdd} 3148100p {vdd} 3148160p 0
+ 3148370p 0 3148430p {vdd} 3148640p {vdd} 3148700p 0 3148910p 0 3148970p {vdd} 3149180p {vdd} 3149240p 0
+ 3149450p 0 3149510p {vdd} 3149720p {vdd} 3149780p 0 3149990p 0 3150050p {vdd} 3150260p {vdd} 3150320p 0
+ 3150530p 0 3150590p {vdd} 3150800p {vdd} 3150860p 0 3151070p 0 3151130p {vdd} 3151340p {vdd} 3151400p 0
+ 3151610p 0 3151670p {vdd} 3151880p {vdd} 3151940p 0 3152150p 0 3152210p {vdd} 3152420p {vdd} 3152480p 0
+ 3152690p 0 3152750p {vdd} 3152960p {vdd} 3153020p 0 3153230p 0 3153290p {vdd} 3153500p {vdd} 3153560p 0
+ 3153770p 0 3153830p {vdd} 3154040p {vdd} 3154100p 0 3154310p 0 3154370p {vdd} 3154580p {vdd} 3154640p 0
+ 3154850p 0 3154910p {vdd} 3155120p {vdd} 3155180p 0 3155390p 0 3155450p {vdd} 3155660p {vdd} 3155720p 0
+ 3155930p 0 3155990p {vdd} 3156200p {vdd} 3156260p 0 3156470p 0 3156530p {vdd} 3156740p {vdd} 3156800p 0
+ 3157010p 0 3157070p {vdd} 3157280p {vdd} 3157340p 0 3157550p 0 3157610p {vdd} 3157820p {vdd} 3157880p 0
+ 3158090p 0 3158150p {vdd} 3158360p {vdd} 3158420p 0 3158630p 0 3158690p {vdd} 3158900p {vdd} 3158960p 0
+ 3159170p 0 3159230p {vdd} 3159440p {vdd} 3159500p 0 3159710p 0 3159770p {vdd} 3159980p {vdd} 3160040p 0
+ 3160250p 0 3160310p {vdd} 3160520p {vdd} 3160580p 0 3160790p 0 3160850p {vdd} 3161060p {vdd} 3161120p 0
+ 3161330p 0 3161390p {vdd} 3161600p {vdd} 3161660p 0 3161870p 0 3161930p {vdd} 3162140p {vdd} 3162200p 0
+ 3162410p 0 3162470p {vdd} 3162680p {vdd} 3162740p 0 3162950p 0 3163010p {vdd} 3163220p {vdd} 3163280p 0
+ 3163490p 0 3163550p {vdd} 3163760p {vdd} 3163820p 0 3164030p 0 3164090p {vdd} 3164300p {vdd} 3164360p 0
+ 3164570p 0 3164630p {vdd} 3164840p {vdd} 3164900p 0 3165110p 0 3165170p {vdd} 3165380p {vdd} 3165440p 0
+ 3165650p 0 3165710p {vdd} 3165920p {vdd} 3165980p 0 3166190p 0 3166250p {vdd} 3166460p {vdd} 3166520p 0
+ 3166730p 0 3166790p {vdd} 3167000p {vdd} 3167060p 0 3167270p 0 3167330p {vdd} 3167540p {vdd} 3167600p 0
+ 3167810p 0 3167870p {vdd} 3168080p {vdd} 3168140p 0 3168350p 0 3168410p {vdd} 3168620p {vdd} 3168680p 0
+ 3168890p 0 3168950p {vdd} 3169160p {vdd} 3169220p 0 3169430p 0 3169490p {vdd} 3169700p {vdd} 3169760p 0
+ 3169970p 0 3170030p {vdd} 3189470p {vdd} 3189530p 0 3190470p 0 3190530p {vdd} 3190770p {vdd} 3190830p 0
+ 3196570p 0 3196630p {vdd} 3200770p {vdd} 3200830p 0 3201770p 0 3201830p {vdd} 3202030p {vdd} 3202090p 0
+ 3207830p 0 3207890p {vdd} 3212030p {vdd} 3212090p 0 3213030p 0 3213090p {vdd} 3213270p {vdd} 3213330p 0
+ 3219070p 0 3219130p {vdd} 3223270p {vdd} 3223330p 0 3224270p 0 3224330p {vdd} 3224500p {vdd} 3224560p 0
+ 3230300p 0 3230360p {vdd} 3234500p {vdd} 3234560p 0 3235500p 0 3235560p {vdd} 3235720p {vdd} 3235780p 0
+ 3241520p 0 3241580p {vdd} 3245720p {vdd} 3245780p 0 3246720p 0 3246780p {vdd} 3246930p {vdd} 3246990p 0
+ 3252730p 0 3252790p {vdd} 3256930p {vdd} 3256990p 0 3257930p 0 3257990p {vdd} 3258130p {vdd} 3258190p 0
+ 3263930p 0 3263990p {vdd} 3268130p {vdd} 3268190p 0 3269130p 0 3269190p {vdd} 3269320p {vdd} 3269380p 0
+ 3275120p 0 3275180p {vdd} 3279320p {vdd} 3279380p 0 3280320p 0 3280380p {vdd} 3280500p {vdd} 3280560p 0
+ 3286300p 0 3286360p {vdd} 3290500p {vdd} 3290560p 0 3291500p 0 3291560p {vdd} 3291670p {vdd} 3291730p 0
+ 3297470p 0 3297530p {vdd} 3301670p {vdd} 3301730p 0 3302670p 0 3302730p {vdd} 3302830p {vdd} 3302890p 0
+ 3308630p 0 3308690p {vdd} 3312830p {vdd} 3312890p 0 3313830p 0 3313890p {vdd} 3313970p {vdd} 3314030p 0
+ 3319770p 0 3319830p {vdd} 3323970p {vdd} 3324030p 0 3324970p 0 3325030p {vdd} 3325090p {vdd} 3325150p 0
+ 3330890p 0 3330950p {vdd} 3335090p {vdd} 3335150p 0 3336090p 0 3336150p {vdd} 3336190p {vdd} 3336250p 0
+ 3341990p 0 3342050p {vdd} 3346190p {vdd} 3346250p 0 3347190p 0 3347250p {vdd} 3347270p {vdd} 3347330p 0
+ 3353070p 0 3353130p {vdd} 3357270p {vdd} 3357330p 0 3357570p 0 3357630p {vdd} 3367570p {vdd} 3367630p 0
+ 3367830p 0 3367890p {vdd} 3377830p {vdd} 3377890p 0 3378070p 0 3378130p {vdd} 3388070p {vdd} 3388130p 0
+ 3388300p 0 3388360p {vdd} 3398300p {vdd} 3398360p 0 3398520p 0 3398580p {vdd} 3408520p {vdd} 3408580p 0
+ 3408730p 0 3408790p {vdd} 3418730p {vdd} 3418790p 0 3418930p 0 3418990p {vdd} 3428930p {vdd} 3428990p 0
+ 3429120p 0 3429180p {vdd} 3439120p {vdd} 3439180p 0 3439300p 0 3439360p {vdd} 3449300p {vdd} 3449360p 0
+ 3449470p 0 3449530p {vdd} 3459470p {vdd} 3459530p 0 3459630p 0 3459690p {vdd} 3469630p {vdd} 3469690p 0
+ 3469770p 0 3469830p {vdd} 3479770p {vdd} 3479830p 0 3479890p 0 3479950p {vdd} 3489890p {vdd} 3489950p 0
+ 3489990p 0 3490050p {vdd} 3499990p {vdd} 3500050p 0 3500070p 0 3500130p {vdd})
vrst srst 0 pwl(0 {vdd} 4970p {vdd} 5030p 0 3121490p 0 3121550p {vdd} 3125490p {vdd} 3125550p 0 3175470p 0
+ 3175530p {vdd} 3179470p {vdd} 3179530p 0 3184970p 0 3185030p {vdd} 3188970p {vdd} 3189030p 0 3196270p 0
+ 3196330p {vdd} 3200270p {vdd} 3200330p 0 3207530p 0 3207590p {vdd} 3211530p {vdd} 3211590p 0 3218770p 0
+ 3218830p {vdd} 3222770p {vdd} 3222830p 0 3230000p 0 3230060p {vdd} 3234000p {vdd} 3234060p 0 3241220p 0
+ 3241280p {vdd} 3245220p {vdd} 3245280p 0 3252430p 0 3252490p {vdd} 3256430p {vdd} 3256490p 0 3263630p 0
+ 3263690p {vdd} 3267630p {vdd} 3267690p 0 3274820p 0 3274880p {vdd} 3278820p {vdd} 3278880p 0 3286000p 0
+ 3286060p {vdd} 3290000p {vdd} 3290060p 0 3297170p 0 3297230p {vdd} 3301170p {vdd} 3301230p 0 3308330p 0
+ 3308390p {vdd} 3312330p {vdd} 3312390p 0 3319470p 0 3319530p {vdd} 3323470p {vdd} 3323530p 0 3330590p 0
+ 3330650p {vdd} 3334590p {vdd} 3334650p 0 3341690p 0 3341750p {vdd} 3345690p {vdd} 3345750p 0 3352770p 0
+ 3352830p {vdd} 3356770p {vdd} 3356830p 0 3363070p 0 3363130p {vdd} 3367070p {vdd} 3367130p 0 3373330p 0
+ 3373390p {vdd} 3377330p {vdd} 3377390p 0 3383570p 0 3383630p {vdd} 3387570p {vdd} 3387630p 0 3393800p 0
+ 3393860p {vdd} 3397800p {vdd} 3397860p 0 3404020p 0 3404080p {vdd} 3408020p {vdd} 3408080p 0 3414230p 0
+ 3414290p {vdd} 3418230p {vdd} 3418290p 0 3424430p 0 3424490p {vdd} 3428430p {vdd} 3428490p 0 3434620p 0
+ 3434680p {vdd} 3438620p {vdd} 3438680p 0 3444800p 0 3444860p {vdd} 3448800p {vdd} 3448860p 0 3454970p 0
+ 3455030p {vdd} 3458970p {vdd} 3459030p 0 3465130p 0 3465190p {vdd} 3469130p {vdd} 3469190p 0 3475270p 0
+ 3475330p {vdd} 3479270p {vdd} 3479330p 0 3485390p 0 3485450p {vdd} 3489390p {vdd} 3489450p 0 3495490p 0
+ 3495550p {vdd} 3499490p {vdd} 3499550p 0)
vst sst 0 pwl(0 0 7470p 0 7530p {vdd} 8970p {vdd} 9030p 0 13510p 0 13570p {vdd} 15010p {vdd} 15070p 0 19010p 0
+ 19070p {vdd} 20510p {vdd} 20570p 0 25050p 0 25110p {vdd} 26550p {vdd} 26610p 0 32170p 0 32230p {vdd}
+ 33670p {vdd} 33730p 0 38210p 0 38270p {vdd} 39710p {vdd} 39770p 0 46950p 0 47010p {vdd} 48450p {vdd} 48510p 0
+ 52990p 0 53050p {vdd} 54490p {vdd} 54550p 0 66050p 0 66110p {vdd} 67550p {vdd} 67610p 0 72090p 0 72150p {vdd}
+ 73590p {vdd} 73650p 0 84070p 0 84130p {vdd} 85570p {vdd} 85630p 0 3089570p 0 3089630p {vdd} 3091070p {vdd}
+ 3091130p 0 3104790p 0 3104850p {vdd} 3106290p {vdd} 3106350p 0 3110290p 0 3110350p {vdd} 3111790p {vdd}
+ 3111850p 0 3118490p 0 3118550p {vdd} 3119990p {vdd} 3120050p 0 3127990p 0 3128050p {vdd} 3129490p {vdd}
+ 3129550p 0 3133760p 0 3133820p {vdd} 3135260p {vdd} 3135320p 0 3172470p 0 3172530p {vdd} 3173970p {vdd}
+ 3174030p 0 3181970p 0 3182030p {vdd} 3183470p {vdd} 3183530p 0 3193270p 0 3193330p {vdd} 3194770p {vdd}
+ 3194830p 0 3204530p 0 3204590p {vdd} 3206030p {vdd} 3206090p 0 3215770p 0 3215830p {vdd} 3217270p {vdd}
+ 3217330p 0 3227000p 0 3227060p {vdd} 3228500p {vdd} 3228560p 0 3238220p 0 3238280p {vdd} 3239720p {vdd}
+ 3239780p 0 3249430p 0 3249490p {vdd} 3250930p {vdd} 3250990p 0 3260630p 0 3260690p {vdd} 3262130p {vdd}
+ 3262190p 0 3271820p 0 3271880p {vdd} 3273320p {vdd} 3273380p 0 3283000p 0 3283060p {vdd} 3284500p {vdd}
+ 3284560p 0 3294170p 0 3294230p {vdd} 3295670p {vdd} 3295730p 0 3305330p 0 3305390p {vdd} 3306830p {vdd}
+ 3306890p 0 3316470p 0 3316530p {vdd} 3317970p {vdd} 3318030p 0 3327590p 0 3327650p {vdd} 3329090p {vdd}
+ 3329150p 0 3338690p 0 3338750p {vdd} 3340190p {vdd} 3340250p 0 3349770p 0 3349830p {vdd} 3351270p {vdd}
+ 3351330p 0 3360070p 0 3360130p {vdd} 3361570p {vdd} 3361630p 0 3370330p 0 3370390p {vdd} 3371830p {vdd}
+ 3371890p 0 3380570p 0 3380630p {vdd} 3382070p {vdd} 3382130p 0 3390800p 0 3390860p {vdd} 3392300p {vdd}
+ 3392360p 0 3401020p 0 3401080p {vdd} 3402520p {vdd} 3402580p 0 3411230p 0 3411290p {vdd} 3412730p {vdd}
+ 3412790p 0 3421430p 0 3421490p {vdd} 3422930p {vdd} 3422990p 0 3431620p 0 3431680p {vdd} 3433120p {vdd}
+ 3433180p 0 3441800p 0 3441860p {vdd} 3443300p {vdd} 3443360p 0 3451970p 0 3452030p {vdd} 3453470p {vdd}
+ 3453530p 0 3462130p 0 3462190p {vdd} 3463630p {vdd} 3463690p 0 3472270p 0 3472330p {vdd} 3473770p {vdd}
+ 3473830p 0 3482390p 0 3482450p {vdd} 3483890p {vdd} 3483950p 0 3492490p 0 3492550p {vdd} 3493990p {vdd}
+ 3494050p 0 3502570p 0 3502630p {vdd} 3504070p {vdd} 3504130p 0)
* the schedule ends at 3505.600 ns

xbtap stap 0 0 vddd vddd tap sky130_fd_sc_hd__clkbuf_2
xbtapb stap 0 0 vddd vddd tapb sky130_fd_sc_hd__clkinv_2
xbst sst 0 0 vddd vddd st sky130_fd_sc_hd__buf_2
xbrst srst 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2
ctap tap 0 2f   ; wire, about 5 um from yl_gro
ctapb tapb 0 2f ; wire, about 5 um from yl_gro
cst st 0 3f     ; wire, about 10 um from yl_pfd
crst rst 0 6f   ; wire, about 30 um from yl_gro

* ---- the counter --------------------------------------------------------------------------------------------------
xdut vddd 0 tap tapb st rst c0 c1 c2 c3 c4 c5 h yl_gcnt

* ---- loads: the logic's input cells, a kit buf_1 at each output and 5 fF of wire past it ---------------------------
xb0 c0 0 0 vddd vddd bc0 sky130_fd_sc_hd__buf_1
xb1 c1 0 0 vddd vddd bc1 sky130_fd_sc_hd__buf_1
xb2 c2 0 0 vddd vddd bc2 sky130_fd_sc_hd__buf_1
xb3 c3 0 0 vddd vddd bc3 sky130_fd_sc_hd__buf_1
xb4 c4 0 0 vddd vddd bc4 sky130_fd_sc_hd__buf_1
xb5 c5 0 0 vddd vddd bc5 sky130_fd_sc_hd__buf_1
xbh h 0 0 vddd vddd bh sky130_fd_sc_hd__buf_1
cb0 bc0 0 5f
cb1 bc1 0 5f
cb2 bc2 0 5f
cb3 bc3 0 5f
cb4 bc4 0 5f
cb5 bc5 0 5f
cbh bh 0 5f

* trap, KLU, device bypass and vntol 0.1 mV as the tdc bench; a 2 ns maximum step: every edge is a source's
* breakpoint and the error control steps it in ps, and the 3 us hold then costs 1,500 points
.option method=trap klu bypass=1 vntol=1e-4
.control
set num_threads=1
save v(tap) v(tapb) v(st) v(rst) v(xdut.k0) v(xdut.kh) v(bc0) v(bc1) v(bc2) v(bc3) v(bc4) v(bc5) v(bh)
tran 0.5n 3506n 0 2n
write gcnt.raw v(tap) v(tapb) v(st) v(rst) v(xdut.k0) v(xdut.kh) v(bc0) v(bc1) v(bc2) v(bc3) v(bc4) v(bc5) v(bh)
.endc
.end
